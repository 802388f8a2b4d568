# alfspan

alfspan is a 2 to 10 GHz wideband low-noise amplifier IP on IHP SG13G2 for a
multi-band receiver. It gives at least 11 dB of gain across the band in
high-gain mode and at least 5 dB in a pin-selected low-power mode, from a
1.425 to 1.575 V supply over -20 to 85 C. A second pin, SB, selects a 2 to
3 GHz sub-band in either mode.

A common-base input stage sets the 50 ohm match. Two degenerated
common-emitter stages follow, each loaded by a coupled coil pair and an rsil
resistor that were converted from a pi-type inductor-peaking prototype, as in
"1-13GHz Wideband LNA utilizing a Transformer as a Compact Inter-stage Network
in 65nm CMOS" (H. Nam and J.-D. Park), section II.B. An emitter follower drives
the 50 ohm load. HBT current mirrors, fed by a reference current drawn out of
IREF, set every stage current, and the LP pin halves the current of the two
gain stages. SB closes an sg13_hv_nmos switch that puts a 0.22 pF cap_cmim
(C_SB) across L_IN, which moves the input tank's resonance down into the
sub-band. The output is the follower's low impedance, AC-coupled, for a
50 ohm load.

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

The sub-band switch hangs on the input node, where L_IN meets Q1's emitter:

```
 in ──┬── L_IN ── VSS
      └── C_SB 0.22p ── sw ──┬── sg13_hv_nmos 100/0.45 ── VSS   (gate from SB through 10 kohm)
                             └── 20 kohm ── VSS
```

## 1. Results

The figures below come from `signoff run signoff/alfspan.toml --release`,
which simulates the extracted layout of the core (capacitance only), with
the sub-band switch drawn, and the coils as lumped inductors with a Q of 10
at 6 GHz (a series resistance fixed at that value, 45.2 ohm for L_IN, which
Q1's bias copies). Typical is tt, 1.5 V, 27 C. The worst corner is taken
over the five corners of the specification and the two crossings kept as
corners (slow HBTs with fast passives at -20 and 85 C, 1.5 V). The mismatch
rows run 20 fixed-seed samples at typical. Every row of this table is
taken with SB low.

| Figure | Limit | Typical | Worst | Worst at | Unit |
|---|---|---|---|---|---|
| S21, lowest from 2 to 10 GHz, high-gain | at least 11 | 15.30 | 12.01 | slow_hot | dB |
| S21, lowest from 2 to 10 GHz, low-power | at least 5 | 13.31 | 10.13 | slow HBTs, 85 C | dB |
| S11, highest from 2 to 10 GHz, both modes | at most -8 | -10.94 | -10.14 | fast_cold | dB |
| Noise figure, highest from 2 to 10 GHz | at most 6.5 | 4.92 | 6.40 | slow_hot | dB |
| Gain with a -22 dBm tone at 6 GHz | at least 11 | 16.41 | 13.35 | slow_hot | dB |
| Tone gain against small-signal gain | at most 1 | 0.52 | 0.89 | fast_cold | dB |
| Collector-current error 200 ns after an LP edge | at most 3 | 0.006 | 0.049 | slow_cold | % |
| DC power, high-gain | at most 35 | 32.26 | | typical only | mW |
| First network against its prototype | at most 0.5 | 0.40 | 0.42 | fast_hot | dB |
| Lowest DC Vcb at 1.425 V, both modes | at least 0 | 0.002 | 0.001 | fast_cold | V |
| Highest Vce at 1.575 V with the tone | at most 1.6 | 1.437 | 1.526 | fast_cold | V |
| Rollett K, lowest from 0.1 to 30 GHz | at least 1 | 41.6 | 22.3 | fast_cold | |
| Rollett delta, highest from 0.1 to 30 GHz | at most 1 | 0.920 | 0.938 | fast_cold | |
| S21 high-gain, 20 mismatch samples | at least 11 | | 14.50 | sample 17 | dB |
| S21 low-power, 20 mismatch samples | at least 5 | | 12.52 | sample 17 | dB |
| Q1 current with RFIN blocked at DC (own row) | 0.72 to 0.88 | 0.799 | 0.755 | slow HBTs, 85 C | mA |
| Model S21 at 6 GHz against the transistors | at most 0.5 | 0.022 | 0.034 | fast_cold | dB |
| Model 6 GHz amplitude settling to 3% after LP | at most 200 | 61.6 | 66.0 | slow_cold | ns |

Both stretch rows are met: S11 stays at -10.14 dB or below (at most -10), and
the noise figure is 4.92 dB at typical (at most 5). Against the core before
the switch was drawn, its off capacitance on the input node (about 42 fF in
series with C_SB at typical, datasheet section 4.4) costs 0.16 dB of S21 at slow_hot, 0.27 dB of noise figure
at 10 GHz there, and raises S11 at fast_cold from -11.06 to -10.14 dB. The
lowest Vcb is that of a diode-connected reference. Above the band, S21 peaks
near 15 GHz.

The output is the emitter follower's low impedance, so RFOUT is no 50 ohm
match: the highest S22 from 2 to 10 GHz is -1.0 to -2.4 dB over the
corners, -1.6 dB at typical in high-gain mode and -1.8 dB in low-power mode,
and the same with SB high.

### 1.1 Sub-band mode

The rows below are the project's own and take SB high. They run at every
corner in the same sign-off run.

| Figure | Limit | Typical | Worst | Worst at | Unit |
|---|---|---|---|---|---|
| S21, lowest from 2 to 3 GHz, high-gain with SB | at least 11 | 16.82 | 14.39 | slow HBTs, 85 C | dB |
| S21, lowest from 2 to 3 GHz, low-power with SB | at least 5 | 14.32 | 11.85 | slow HBTs, 85 C | dB |
| S11, highest from 2 to 3 GHz, both modes with SB | at most -8 | -14.27 | -11.57 | fast_cold | dB |
| Noise figure, highest from 2 to 3 GHz, high-gain with SB | at most 6.5 | 4.98 | 6.44 | slow HBTs, 85 C | dB |
| Tone gain at 2.5 GHz against small-signal, high-gain with SB | at most 1 | 0.50 | 0.62 | slow_cold | dB |
| Rollett K, lowest from 0.1 to 30 GHz, with SB | at least 1 | 41.7 | 22.3 | fast_cold | |
| Rollett delta, highest from 0.1 to 30 GHz, with SB | at most 1 | 0.920 | 0.938 | fast_cold | |
| Q1 current error 200 ns after an SB edge | at most 3 | 0.0001 | 0.0003 | slow HBTs, -20 C | % |
| Model S21 at 2.5 GHz against the transistors, high-gain with SB | at most 0.5 | 0.050 | 0.052 | slow HBTs, -20 C | dB |

The sub-band filters little. The table gives S21 at 4, 6 and 10 GHz below
its lowest from 2 to 3 GHz, in high-gain mode with SB. A negative value
means more gain there than in the sub-band. The stretch row of 6 dB at
10 GHz at typical is missed.

| Corner | 4 GHz | 6 GHz | 10 GHz |
|---|---|---|---|
| tt | -0.53 | 0.42 | 2.64 |
| slow_cold | -0.36 | 0.65 | 2.62 |
| slow_hot | 0.96 | 2.99 | 5.30 |
| fast_cold | -3.10 | -3.67 | -1.06 |
| fast_hot | -0.77 | 0.08 | 2.51 |
| slow HBTs, -20 C | -2.40 | -2.25 | -0.05 |
| slow HBTs, 85 C | -0.09 | 1.16 | 3.30 |

C_SB is held small because the switch's off capacitance stays on the input
node with SB low, and the noise rows at slow_hot and at the hot slow-HBT
corner leave no room for more (`doc/design_notes.rst`, 1.24).

The model rows compare the real-number model in `model/alfspan.sv`, fitted at
each corner from that corner's transistor runs, with the extracted core. The
two-tone IIP3 at 5 and 5.1 GHz, from `make iip3` on the extracted core at
typical with SB low, is -9.72 dBm.

The drawn core measures 374 by 282 um and carries 2,777 fF of extracted
wiring capacitance. `signoff run signoff/alfspan_core.toml --release` passes
DRC, LVS (72 devices, 17 ports) and its gain row on the extraction
(13.35 dB at slow_hot at the least). The amplifier's configuration,
`signoff/alfspan.toml`, and the core's end SIGNOFF PASS. Two further
configurations judge the coils as they would be drawn: `signoff/alfspan_coils.toml`
signs off the drawn coil cells, and `signoff/alfspan_em.toml` runs every bench
on the same extracted core with the drawn coils' fitted EM models in place of
the lumped ones. Both end SIGNOFF OPEN, with every item that fails listed in
`signoff/pending`, because the coils as drawn at the design's present values
miss twelve rows (input match, gain and noise among them) in `signoff run
signoff/alfspan_em.toml` of 2026-12-24; the figures in this
README are the lumped, binding ones, and datasheet section 10 gives the drawn
coils and every row on them beside these. `doc/datasheet.rst`
gives every figure at every corner, the sub-band mode, the IREF pin, the
model's parameters and the IIP3 record, and `doc/design_review.rst` the
review findings with the runs that cover them.

The curves below are drawn by `make plots` from the same run, and the core by
`make layout-png` from the built GDS.

![S21 at every corner](doc/s21.png)

![Noise figure at every corner](doc/noise_figure.png)

![S21 and S11 at typical in the four modes](doc/subband.png)

![Drawn core](doc/alfspan_core.png)

## 2. Ports

The amplifier cell `alfspan` has the ports below.

| Port | Direction | Function |
|---|---|---|
| RFIN | input | 50 ohm RF input, AC-coupled inside the core |
| RFOUT | output | low-impedance RF output of the emitter follower, AC-coupled by Cout, for a 50 ohm load (S22 -1.0 to -2.4 dB) |
| VCC | supply | 1.425 to 1.575 V |
| VSS | ground | ground and substrate |
| IREF | input | 100 uA reference current drawn out of the pin, which sits at 0.45 to 0.78 V |
| LP | input | static mode select at CMOS level, low for high-gain |
| SB | input | static band select at CMOS level, low for 2 to 10 GHz, high for the 2 to 3 GHz sub-band; pulled low inside the core |

## 3. Getting started

A fresh machine needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`,
Icarus Verilog, Python 3 with venv, a Python with KLayout's module and the kit's PCells as
`$PYTHON_EXE` (default `/opt/eda/bin/python3`), and `signoff`, the project's
sign-off command. The Makefile installs numpy, scipy, scikit-rf, matplotlib,
klayout and pytest into `.venv`; `make em` installs Palace, gds2palace and
gmsh into `build/em/venv`.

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

Further targets run outside CI. Those that simulate the amplifier draw the
core first, into its own temp directory, so they may run side by side; each
takes several cores. `make em` runs one Palace solve at a time and needs the
machine to itself.

| Target | What it does |
|---|---|
| `make model-test` | the model's self-checking testbench in Icarus (also part of `make test`) |
| `make crossings` | every bench once on the extracted core at the six crossings of the corners, about 4 minutes on 8 cores |
| `make iip3` | the two-tone IIP3 on the extracted core at typical, about 90 s |
| `make iref` | S-parameters and noise at typical with IREF at 90 and 110 uA |
| `make views` | a Touchstone file a corner and mode in `build/views/`, from the last sign-off run |
| `make plots` | the datasheet's curves, from the last sign-off run |
| `make em` | installs Palace, gds2palace, gmsh and scikit-rf into `build/em/venv`, draws the coils and solves each from 0.1 to 30 GHz, one at a time on 4 ranks (11 to 75 minutes each, up to 13 GB) |
| `make coil-models` | fits the models of the last `make em` into `cells/coil_models.spice` and `cells/coil_lin_layout.spice` |
| `make coil-swap` | every row at typical with one coil at a time on its drawn model, the others lumped |

## 4. Files

The tree is laid out as follows.

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, the core, the top level, the coils and the network prototype |
| `benches/` | one ngspice deck a bench, and the configuration of the crossings |
| `layout/` | the drawing scripts of the core and of the coils, the core's picture and the own rule measurement |
| `em/` | the coils' EM solves, their figures, the fit of their models, the one-coil-at-a-time swap and the comparison of both configurations |
| `meas/` | measurement code (S-parameters, noise, tone gain, settling, IIP3, Touchstone views), the network conversion and the model's parameter fit |
| `model/` | the real-number model, its testbench and its tone driver |
| `tests/` | measurement and rule tests, their drawn cases and the planted faults |
| `signoff/` | the models and analog configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes and the plotting script |
