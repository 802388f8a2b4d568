# alfspan

alfspan is a 2 to 10 GHz wideband low-noise amplifier IP on IHP SG13G2 for a
multi-band receiver. It gives at least 11 dB of gain across the band in
high-gain mode and at least 5 dB in a pin-selected low-power mode, from a
1.425 to 1.575 V supply over -20 to 85 C.

A common-base input stage sets the 50 ohm match. Two degenerated
common-emitter stages follow, each loaded by a coupled coil pair and an rsil
resistor that were converted from a pi-type inductor-peaking prototype, as in
"1-13GHz Wideband LNA utilizing a Transformer as a Compact Inter-stage Network
in 65nm CMOS" (H. Nam and J.-D. Park), section II.B. An emitter follower drives
the 50 ohm output. HBT current mirrors, fed by a reference current drawn out of
IREF, set every stage current, and the LP pin halves the current of the two
gain stages.

```
 RFIN ─┬─ pad 60f                                                      pad 60f ─┬─ RFOUT
       │                                                                         │
      Cin   L_IN 12n   T1+R3a        T2+R3b          T3+R3c                Cout ───┘
       │     │     ┌────┐  ┌──────┐ Cc ┌────┐ ┌──────┐ Cc ┌────┐ ┌──────┐ Cc ┌────┐
       └─────┴─────┤ Q1 ├──┤ net1 ├─┤├─┤ Q2 ├─┤ net2 ├─┤├─┤ Q3 ├─┤ net3 ├─┤├─┤ Q4 ├──
                   │ CB │  └──────┘    │ CE │ └──────┘    │ CE │ └──────┘    │ EF │
                   └─┬──┘              └─┬──┘             └─┬──┘             └─┬──┘
                     VB1                 VB2                VB3               VB4/sink
                   ┌─┴───────────────────┴──────────────────┴──────────────────┴─┐
 IREF ─────────────┤ lna_bias: PMOS splitter, HBT references, LP switches, decaps ├── LP
                   └──────────────────────────────────────────────────────────────┘
```

## 1. Results

The figures below come from `signoff run signoff/alfspan.toml` on the
schematic at the typical corner (tt, 1.5 V, 27 C), with estimated wire loads
and the coils as lumped inductors with a Q of 10 at 6 GHz. No layout has been
extracted yet.

| Figure | Limit | Typical | Unit |
|---|---|---|---|
| S21, lowest from 2 to 10 GHz, high-gain | at least 11 | 15.82 | dB |
| S21, lowest from 2 to 10 GHz, low-power | at least 5 | 12.63 | dB |
| S11, highest from 2 to 10 GHz, both modes | at most -8 | -14.22 | dB |
| Noise figure, highest from 2 to 10 GHz | at most 6.5 | 5.40 | dB |
| Gain with a -22 dBm tone at 6 GHz | at least 11 | 15.88 | dB |
| Tone gain against small-signal gain | at most 1 | 0.68 | dB |
| Collector-current error 200 ns after an LP edge | at most 3 | 0.14 | % |
| DC power, high-gain | at most 35 | 28.16 | mW |
| First network against its prototype | at most 0.5 | 0.30 | dB |
| Rollett K, lowest from 0.1 to 30 GHz | at least 1 | 137 | |
| Rollett delta, highest from 0.1 to 30 GHz | at most 1 | 0.92 | |
| Q1 current with RFIN blocked at DC (own row) | 0.72 to 0.88 | 0.797 | mA |

The settle bench shows a current ratio of 0.505 between the modes. Out of
band, S21 peaks near 18 GHz at 26 dB in high-gain mode, where K stays well
above 1 (its lowest value over all corners is 51, at 18.6 GHz at fast_cold).
The corners and the mismatch samples are in
`build/signoff/alfspan/spec/table.md` after a run, and `signoff/pending` lists
every row that is not met yet with its best figure.

The curves below are drawn by `make plots` from the same run.

![S-parameters at typical](doc/s_parameters.png)

![Noise figure at typical](doc/noise_figure.png)

## 2. Ports

The amplifier cell `alfspan` has the ports below.

| Port | Direction | Function |
|---|---|---|
| RFIN | input | 50 ohm RF input, AC-coupled inside the core |
| RFOUT | output | 50 ohm RF output, AC-coupled by Cout |
| VCC | supply | 1.425 to 1.575 V |
| VSS | ground | ground and substrate |
| IREF | input | 100 uA reference current drawn out of the pin |
| LP | input | static mode select at CMOS level, low for high-gain |

## 3. Getting started

A fresh machine needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`,
Python 3 with venv, and `signoff`, the project's sign-off command. The
Makefile installs numpy, scikit-rf, matplotlib and pytest into `.venv`.

To set up and run the amplifier at typical, printing its main figures:

```
make typical
```

To set up and pass the tests (the measurement tests, then `signoff run
signoff/alfspan.toml` over every corner, the mismatch samples and the planted
fault):

```
make test
```

`signoff` is the sign-off. Its last line is the verdict, and only SIGNOFF PASS
is signed off. While rows stand in `signoff/pending` the run ends SIGNOFF
OPEN.

## 4. Files

The tree is laid out as follows.

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the core, the top level, the coils and the network prototype |
| `benches/` | one ngspice deck a bench |
| `alfspan/` | measurement code (S-parameters, noise, tone gain, settling) and the network conversion |
| `tests/` | measurement tests and planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
