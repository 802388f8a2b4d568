==========================================
alfspan 2 to 10 GHz wideband LNA datasheet
==========================================

1. Description
==============

alfspan is a wideband low-noise amplifier for a multi-band receiver on IHP
SG13G2. It gives at least 11 dB of gain from 2 to 10 GHz in high-gain mode and
at least 5 dB in a low-power mode selected by the LP pin, with a 50 ohm match
at both ports, from a 1.425 to 1.575 V supply over -20 to 85 C.

A common-base stage (Q1) sets the input match. Two degenerated common-emitter
stages (Q2, Q3) follow, each loaded by a coupled coil pair with an rsil
resistor, converted from a pi-type inductor-peaking prototype as in "1-13GHz
Wideband LNA utilizing a Transformer as a Compact Inter-stage Network in 65nm
CMOS" (H. Nam and J.-D. Park), section II.B. An emitter follower (Q4) drives
the output. HBT current mirrors fed from IREF set every stage current, and LP
takes about half the current of the two gain stages.

The core (transistors, resistors and capacitors) is drawn. The coils stay
outside it as top-metal ports and are simulated as lumped coupled inductors
with a Q of 10 at 6 GHz, because the PDK has no inductor model for ngspice.

2. Ports
========

The amplifier cell ``alfspan`` has the ports below.

===== ========= ==========================================================
Port  Direction Function
===== ========= ==========================================================
RFIN  input     50 ohm RF input, AC-coupled inside the core
RFOUT output    50 ohm RF output, AC-coupled
VCC   supply    1.425 to 1.575 V
VSS   ground    ground and substrate
IREF  input     100 uA reference current drawn out of the pin
LP    input     mode select at CMOS level, low for high-gain, high for
                low-power
===== ========= ==========================================================

The drawn core ``alfspan_core`` adds the coil ports of the three networks
(in, c1, x1, n1, c2, x2, n2, c3, x3, n3), which the top level connects to
L_IN and to the coil pairs T1 to T3.

3. Operating conditions
=======================

Every result below holds under the conditions of this table.

=================== ============================================= ========
Parameter           Value                                         Unit
=================== ============================================= ========
Supply              1.425 to 1.575, 1.5 nominal                   V
Temperature         -20 to 85, 27 nominal                         C
Reference current   100, drawn out of IREF                        uA
Source and load     50 ohm, with 60 fF pads
Supply feed         1 nH bond wire with 0.2 ohm
LP drive            1 kohm source with 1 ns edges
=================== ============================================= ========

The corners are typical (tt, 1.5 V, 27 C), slow at -20 C and 85 C (ss, every
passive and HBT at wcs, 1.425 V) and fast at -20 C and 85 C (ff, bcs,
1.575 V). Two crossings are kept as corners because the first build missed
there: slow HBTs with fast passives (ss, res and cap at bcs, HBT at wcs,
1.5 V) at -20 C and at 85 C. The headroom rows run at 1.425 V and at 1.575 V
at every corner.

4. Results
==========

4.1 Every corner
----------------

The table gives every row of the specification at every corner. All figures
come from the extracted layout of the core (capacitance only) in one run of
``signoff run signoff/alfspan.toml --release`` (2026-12-24), which ended
SIGNOFF PASS. The model rows compare the real-number model with that
extraction. In the corner columns, s.c and s.h are slow_cold and slow_hot,
f.c and f.h fast_cold and fast_hot, x.c and x.h the slow-HBT crossings at
-20 C and 85 C.

=============================== ========== ====== ====== ====== ====== ====== ====== ====== ====
Row                             Limit      tt     s.c    s.h    f.c    f.h    x.c    x.h    Unit
=============================== ========== ====== ====== ====== ====== ====== ====== ====== ====
S21 lowest, high-gain           >= 11      15.42  15.59  12.17  16.11  14.86  14.49  12.39  dB
S21 lowest, low-power           >= 5       13.42  13.89  10.43  14.32  12.54  12.44  10.28  dB
S11 highest, both modes         <= -8      -12.43 -11.14 -13.26 -11.06 -13.06 -11.72 -13.05 dB
Noise figure highest            <= 6.5     4.92   4.38   6.13   4.32   5.69   4.93   6.36   dB
Gain with a -22 dBm tone        >= 11      16.45  16.36  13.41  19.24  16.13  16.44  13.49  dB
Tone gain below small-signal    <= 1       0.53   0.63   0.39   0.90   0.47   0.73   0.42   dB
Current error 200 ns after LP   <= 3       0.006  0.049  0.013  0.002  0.004  0.002  0.002  %
Network against prototype       <= 0.5     0.40   0.38   0.37   0.41   0.42   0.37   0.37   dB
Lowest DC Vcb at 1.425 V        >= 0       2.0    2.5    5.4    0.6    1.4    2.1    4.4    mV
Highest Vce at 1.575 V          <= 1.6     1.438  1.438  1.376  1.527  1.435  1.505  1.421  V
Rollett K lowest                >= 1       41.6   46.3   67.1   22.3   40.4   37.7   66.4
Rollett delta highest           <= 1       0.920  0.913  0.897  0.938  0.927  0.934  0.923
Q1 current, RFIN DC-blocked     0.72-0.88  0.799  0.828  0.811  0.771  0.776  0.759  0.755  mA
Model S21 error at 6 GHz        <= 0.5     0.022  0.025  0.017  0.035  0.020  0.029  0.018  dB
Model settling to 3%            <= 200     61.5   66.0   55.1   58.0   52.2   47.7   45.6   ns
=============================== ========== ====== ====== ====== ====== ====== ====== ====== ====

S21, S11, the noise figure and K are taken over 2 to 10 GHz (K and delta over
0.1 to 30 GHz) in the modes that the row names. DC power, whose row holds at
typical alone, is 32.26 mW (at most 35) in high-gain mode. Both stretch rows
are met in the same run: S11 is at most -11.06 dB (aim -10), and the noise
figure is 4.92 dB at typical (aim 5). The lowest Vcb belongs to a
diode-connected reference. Among the gain devices Q3 has the least, 10 mV at
slow_hot. Q1's current with RFIN blocked is the project's own row.

The curves in this datasheet are drawn by ``make plots`` (``doc/plots.py``)
from the same run, and the core by ``make layout-png`` from its GDS.

.. image:: s21.png

.. image:: s11.png

.. image:: noise_figure.png

4.2 Mismatch
------------

The two gain rows also run 20 fixed-seed mismatch samples of the bias mirrors
at typical, in the same run. Every sample holds, as the table shows.

===================== ========= ======= ======= ======= ======== ====
Row                   Limit     Lowest  Mean    Highest Std dev  Unit
===================== ========= ======= ======= ======= ======== ====
S21 lowest, high-gain >= 11     14.47   15.39   15.76   0.31     dB
S21 lowest, low-power >= 5      12.63   13.41   13.74   0.28     dB
===================== ========= ======= ======= ======= ======== ====

4.3 Crossings
-------------

``make crossings`` ran every bench once on the extracted core at the six
crossings of the corners, outside CI, on the cells and layout of this
release. No binding row missed there. The two slow-HBT crossings are also
corners of every sign-off run (section 4.1).

============================== ====== ====== ====== ===== ===== ===== ===== ====
Crossing                       S21 HG S21 LP S11    NF    Comp. Vce   Proto K
============================== ====== ====== ====== ===== ===== ===== ===== ====
fast, 85 C, 1.425 V            14.52  12.14  -13.07 5.72  0.52  1.435 0.41  44
slow, -20 C, 1.575 V           15.93  14.25  -11.08 4.37  0.51  1.438 0.39  44
slow HBT, fast RC, -20 C       14.49  12.44  -11.72 4.93  0.73  1.505 0.37  38
slow HBT, fast RC, 85 C        12.39  10.28  -13.05 6.36  0.42  1.421 0.37  66
fast HBT, slow RC, -20 C       18.06  16.21  -10.38 3.79  0.72  1.453 0.43  25
fast HBT, slow RC, 85 C        14.62  12.66  -13.06 5.16  0.40  1.376 0.42  38
============================== ====== ====== ====== ===== ===== ===== ===== ====

Gains, S11, the noise figure and compression are in dB and Vce in V.

5. Linearity
============

5.1 Tone compression
--------------------

A -22 dBm tone at 6 GHz in high-gain mode stays within 0.90 dB of the
small-signal gain at every corner (section 4.1). The plot gives the drop at
each corner and, beside it, the model's cubic law fitted from the same runs.

.. image:: compression.png

5.2 Two-tone intercept
----------------------

``make iip3`` runs two tones at 5.0 and 5.1 GHz into the extracted core at
typical in high-gain mode and takes IIP3 from the fundamentals and the larger
third-order product. It runs outside CI, about 150 s on one core. Its record
is given below, with the tone power swept by ``signoff sim benches/iip3.toml
iip3 --corner tt --at pin_dbm=P``. The committed tone power is -35 dBm per
tone, where the product grows 3.03 to 3.06 dB per dB.

============== ====== ============ ============= =========
Power per tone Gain   IM3, 4.9 GHz IM3, 5.2 GHz  IIP3
============== ====== ============ ============= =========
-40 dBm        17.43  -60.68 dBc   -60.88 dBc    -9.66 dBm
-35 dBm        17.38  -50.49 dBc   -50.68 dBc    -9.76 dBm
-30 dBm        17.20  -40.03 dBc   -40.21 dBc    -9.99 dBm
-25 dBm        16.56  -28.33 dBc   -28.50 dBc    -10.84 dBm
============== ====== ============ ============= =========

The recorded IIP3 is -9.76 dBm at -35 dBm per tone. The products sit about
38 dB above the empty bins of the spectrum. The model's cubic term at
typical (section 6.3) predicts -9.7 dBm.

6. Real-number model
====================

6.1 Use
-------

``model/alfspan.sv`` holds ``alfspan_model``, a sampled real-number model for
the receiver's top-level simulations in Icarus Verilog (``iverilog
-g2012``). Its ports follow the table below.

====== ========= ==============================================================
Port   Type      Function
====== ========= ==============================================================
rfin   real in   incident wave at RFIN, the voltage of a matched 50 ohm line
lp     logic in  mode select, as the LP pin
rfout  real out  voltage into a matched 50 ohm load, so rfout = S21 rfin
====== ========= ==============================================================

The model runs at 120 GS/s and reads its parameters from a file given by the
parameter ``PARAMS`` or the plusarg ``+params=FILE``. ``meas/model.py`` writes
that file for each corner of every sign-off run (``model_params.txt`` in the
model bench's run folder). The noise seed is ``SEED`` or ``+seed=N``. The
model stops with ``$fatal`` on an unknown lp, a NaN or infinite rfin or rfout,
and a missing or garbled parameter file.

6.2 Equations
-------------

Each sample, the input gets the input-referred noise, passes the cubic law,
and feeds two 96-tap FIR filters, one a mode, whose outputs are blended by
the mode state m (0 high-gain, 1 low-power):

- x_n = rfin + e_n sqrt(fs / 2) N(0, 1)
- x_c = x_n - k3 x_n^3, held at its peak beyond 1 / sqrt(3 k3)
- rfout = (1 - m) sum h_hg[k] x_c[n-k] + m sum h_lp[k] x_c[n-k]
- after an LP edge, m = target + (m_edge - target) sum w_j exp(-t / tau_j)

e_n and k3 are blended by m in the same way. The taps are fitted to the
transistors' S21 from 1 to 30 GHz with weight 1 from 2 to 10 GHz and 0.1
outside, and to no gain at DC with weight 3, leaving out every point within
0.25 GHz of 6 GHz.
The noise density is the band average from .noise, referred to the incident
wave. k3 comes from the gain drop of the -22 dBm tone run, which keeps
1 - 0.75 k3 A^2 of the small-signal gain. The settling weights w_j belong to
eleven fixed time constants from 0.5 to 500 ns and fit the mean departure of
Q2's and Q3's currents after each edge. Q3's current swings past its final
value before it settles, so one time constant cannot follow it.

The model is valid from 2 to 10 GHz. Between DC and 1 GHz the fit holds no
point, and the taps pass at most 0.003 of a DC input.

6.3 Parameters and agreement
----------------------------

The table gives the fitted parameters and the model's agreement at every
corner, from the model bench of the run in section 4.1. The model's S21 is
measured from a 5 mV 6 GHz tone in its own time-domain run. Settling is the
time for the model's 6 GHz output amplitude to come within 3% of its final
value after the worse of the two LP edges, against the time for the mean
gain-stage current to come within 3% of its step.

=================== ====== ====== ===== ===== ===== ===== ======= ======= ======
Corner              S21    Model  Error e_n   NF    k3    IIP3    Settle  Current
                    6 GHz  S21                avg   HG    from k3 model   3%
=================== ====== ====== ===== ===== ===== ===== ======= ======= ======
tt                  16.98  16.96  0.022 0.581 4.29  125   -9.7    61.5    87.0
slow_cold           17.00  16.97  0.025 0.531 3.81  149   -10.5   66.0    102.4
slow_hot            13.79  13.78  0.017 0.745 5.77  92    -8.4    55.1    88.6
fast_cold           20.13  20.10  0.035 0.471 3.24  209   -11.9   58.0    80.1
fast_hot            16.60  16.58  0.020 0.658 5.00  112   -9.2    52.2    73.1
slowhbt_fastrc_cold 17.16  17.14  0.029 0.542 3.92  170   -11.1   47.7    64.7
slowhbt_fastrc_hot  13.91  13.89  0.018 0.754 5.84  100   -8.7    45.6    55.9
=================== ====== ====== ===== ===== ===== ===== ======= ======= ======

S21 and its error are in dB for high-gain mode, e_n in nV/sqrt(Hz), the band
average noise figure in dB, k3 in 1/V^2, IIP3 in dBm and the settling times
in ns. In low-power mode the model's 6 GHz error is at most 0.106 dB
(fast_cold), its k3 is 197 to 721 1/V^2, and its noise figure 0.17 to
0.41 dB above high-gain mode's. The fitted taps stay within 0.017 dB of the
transistors' S21 from 2 to 10 GHz in high-gain mode and within 0.043 dB in
low-power mode. The model's amplitude settles sooner than the current
because a 3% change of the amplitude is about a tenth of the step between
the two modes' gains, while the current is held to 3% of its whole step.

.. image:: settling.png

6.4 Model testbench
-------------------

``make model-test`` runs ``model/alfspan_tb.sv`` in CI on a hand-written
parameter file with known answers (``tests/cases/model_params.txt``). It
checks the noise, the gain in both modes, compression and the clamp in both
modes, settling after both edges (one and two time constants), that no output
is unknown or NaN, and that a garbled parameter file stops the model. All 14
checks pass.

7. Layout
=========

The core measures 374 by 282 um (105,468 um2). Its extraction adds
2,708 fF of wiring capacitance. ``signoff run signoff/alfspan_core.toml``
finds no DRC violation, matches 67 devices and 16 ports in LVS, and holds the
tone gain row on the extraction at every corner. The drawing script also
measures LU.b (at most 11.4 um to a substrate tie) and every wide-metal
space.

.. image:: alfspan_core.png

8. Verification
===============

CI (``.ci/run``, which calls ``make test``) runs the measurement and
layout-rule unit tests, the model testbench, the drawing of the core, and
``signoff run`` on both configurations over every corner, the mismatch
samples and the planted faults. Each planted fault is a patch applied to a
copy of the project, and the table lists what catches it.

================================================ ==========================================
Planted fault                                    Caught by, in the release run
================================================ ==========================================
T1's coils coupled series-aiding                 network against prototype, 9.1 to 12.6 dB
Splitter dummies with their gates on IREF        LVS of the drawn core
Gain stages' base feed in rhigh at 0.5 um        model settling, 153 to 416 ns, over 200 ns at 6 of 7 corners
================================================ ==========================================

9. Figure of merit
==================

With the extracted figures at typical from the run of section 4.1, S21 of
15.42 dB (5.90) at its lowest in the band, 8 GHz of bandwidth, 32.26 mW and a
noise figure of 4.92 dB at its highest in the band (F = 3.10), the figure of
merit
S21 x BW / (Pdc x (F - 1)) is 0.70 GHz/mW.

10. Limitations and what was not run
====================================

- The noise figure aim of 6 dB at every corner, a design target below the
  specification's 6.5 dB, is missed at slow_hot (6.13 dB) and at the hot
  slow-HBT crossing (6.36 dB), extracted, in the run of section 4.1.
- S21 peaks near 15 GHz, above the band, by up to 2.4 dB over the in-band
  maximum in high-gain mode and 3.1 dB in low-power mode (fast_cold).
- The coils are lumped with a fixed Q, and extraction gives capacitance only.
  No electromagnetic simulation of the coils or the pads was run.
- IIP3 was run at typical alone. Mismatch was run at typical alone, on the
  bias mirrors.
- Noise comes from .noise. The model's noise is a white density, the band
  average, and has no frequency shape.
- The crossings run outside CI.
