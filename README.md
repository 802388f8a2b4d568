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

The figures below come from `signoff run signoff/alfspan.toml --release`, which
simulates the extracted layout of the core (capacitance only) with the coils
as lumped inductors with a Q of 10 at 6 GHz. Typical is tt, 1.5 V, 27 C. The
worst corner is taken over the five corners of the specification and the two
crossings kept as corners (slow HBTs with fast passives at -20 and 85 C,
1.5 V). The mismatch rows run 20 fixed-seed samples at typical.

| Figure | Limit | Typical | Worst | Worst at | Unit |
|---|---|---|---|---|---|
| S21, lowest from 2 to 10 GHz, high-gain | at least 11 | 15.42 | 12.17 | slow_hot | dB |
| S21, lowest from 2 to 10 GHz, low-power | at least 5 | 13.42 | 10.28 | slow HBTs, 85 C | dB |
| S11, highest from 2 to 10 GHz, both modes | at most -8 | -12.43 | -11.06 | fast_cold | dB |
| Noise figure, highest from 2 to 10 GHz | at most 6.5 | 4.92 | 6.36 | slow HBTs, 85 C | dB |
| Gain with a -22 dBm tone at 6 GHz | at least 11 | 16.45 | 13.41 | slow_hot | dB |
| Tone gain against small-signal gain | at most 1 | 0.53 | 0.90 | fast_cold | dB |
| Collector-current error 200 ns after an LP edge | at most 3 | 0.006 | 0.049 | slow_cold | % |
| DC power, high-gain | at most 35 | 32.26 | | typical only | mW |
| First network against its prototype | at most 0.5 | 0.40 | 0.42 | fast_hot | dB |
| Lowest DC Vcb at 1.425 V, both modes | at least 0 | 0.002 | 0.001 | fast_cold | V |
| Highest Vce at 1.575 V with the tone | at most 1.6 | 1.438 | 1.527 | fast_cold | V |
| Rollett K, lowest from 0.1 to 30 GHz | at least 1 | 41.6 | 22.3 | fast_cold | |
| Rollett delta, highest from 0.1 to 30 GHz | at most 1 | 0.919 | 0.938 | fast_cold | |
| S21 high-gain, 20 mismatch samples | at least 11 | | 14.47 | sample 3 | dB |
| S21 low-power, 20 mismatch samples | at least 5 | | 12.63 | sample 3 | dB |
| Q1 current with RFIN blocked at DC (own row) | 0.72 to 0.88 | 0.799 | 0.755 | slow HBTs, 85 C | mA |
| Model S21 at 6 GHz against the transistors | at most 0.5 | 0.022 | 0.035 | fast_cold | dB |
| Model 6 GHz amplitude settling to 3% after LP | at most 200 | 61.5 | 66.0 | slow_cold | ns |

Both stretch rows are met: S11 stays at -11.06 dB or below (at most -10), and
the noise figure is 4.92 dB at typical (at most 5). The lowest DC Vcb is that
of a diode-connected reference. Among the gain devices Q3 has the least, 10 mV
at slow_hot. LP sets Q2 to 0.48 to 0.51 and Q3 to 0.48 to 0.57 of their
high-gain currents. Above the band, S21 peaks near 15 GHz, at most 2.4 dB over
the in-band maximum in high-gain mode and 3.1 dB in low-power mode (fast_cold).

The model rows compare the real-number model in `model/alfspan.sv`, fitted at
each corner from that corner's transistor runs, with the extracted core. Its
two-tone IIP3 at 5 and 5.1 GHz, from `make iip3` on the extracted core at
typical, is -9.76 dBm.

The drawn core measures 374 by 282 um and carries 2,708 fF of extracted
wiring capacitance. `signoff run signoff/alfspan_core.toml` passes DRC, LVS
and its gain row on the extraction (13.41 dB at slow_hot at the least).
Both configurations end SIGNOFF PASS, also with `--release`, and
`signoff/pending` is empty. `doc/datasheet.rst` gives every figure at every
corner, the model's parameters and the IIP3 record, and
`doc/design_review.rst` compares the figures with the schematic.

The curves below are drawn by `make plots` from the same run, and the core by
`make layout-png` from the built GDS.

![S21 at every corner](doc/s21.png)

![Noise figure at every corner](doc/noise_figure.png)

![Drawn core](doc/alfspan_core.png)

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
Icarus Verilog, Python 3 with venv, a Python with KLayout's module and the kit's PCells as
`$PYTHON_EXE` (default `/opt/eda/bin/python3`), and `signoff`, the project's
sign-off command. The Makefile installs numpy, scikit-rf, matplotlib, klayout
and pytest into `.venv`.

To set up and run the amplifier at typical, printing its main figures:

```
make typical
```

To set up and pass the tests (the measurement and layout-rule tests, the
model's testbench, the drawing of the core with its own LU.b and wide-metal
figures, then `signoff run` on every configuration in `signoff/`, over every
corner, the mismatch samples and the planted faults):

```
make test
```

`signoff` is the sign-off. Its last line is the verdict, and only SIGNOFF PASS
is signed off. While rows stand in `signoff/pending` the run ends SIGNOFF
OPEN.

Further targets run outside CI:

| Target | What it does |
|---|---|
| `make model-test` | the model's self-checking testbench in Icarus (also part of `make test`) |
| `make crossings` | every bench once on the extracted core at the six crossings of the corners, about 4 minutes on 8 cores |
| `make iip3` | the two-tone IIP3 on the extracted core at typical, about 150 s |
| `make views` | a Touchstone file a corner and mode in `build/views/`, from the last sign-off run |
| `make plots` | the datasheet's curves, from the last sign-off run |

## 4. Files

The tree is laid out as follows.

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the core, the top level, the coils and the network prototype |
| `benches/` | one ngspice deck a bench, and the configuration of the crossings |
| `layout/` | the drawing script of the core, its picture and the own rule measurement |
| `meas/` | measurement code (S-parameters, noise, tone gain, settling, IIP3, Touchstone views), the network conversion and the model's parameter fit |
| `model/` | the real-number model, its testbench and its tone driver |
| `tests/` | measurement and rule tests, their drawn cases and the planted faults |
| `signoff/` | the models and analog configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and the plotting script |
