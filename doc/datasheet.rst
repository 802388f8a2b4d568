==========================================
alfspan 2 to 10 GHz wideband LNA datasheet
==========================================

1. Description
==============

alfspan is a wideband low-noise amplifier for a multi-band receiver on IHP
SG13G2. It gives at least 11 dB of gain from 2 to 10 GHz in high-gain mode and
at least 5 dB in a low-power mode selected by the LP pin, with a 50 ohm input
match, from a 1.425 to 1.575 V supply over -20 to 85 C. The output is an
emitter follower of a few ohms that drives a 50 ohm load.

A common-base stage (Q1) sets the input match. Two degenerated common-emitter
stages (Q2, Q3) follow, each loaded by a coupled coil pair with an rsil
resistor, converted from a pi-type inductor-peaking prototype as in "1-13GHz
Wideband LNA utilizing a Transformer as a Compact Inter-stage Network in 65nm
CMOS" (H. Nam and J.-D. Park), section II.B. An emitter follower (Q4) drives
the output. HBT current mirrors fed from IREF set every stage current, and LP
takes about half the current of the two gain stages.

A second pin, SB, selects a sub-band of 2 to 3 GHz in either mode. It
closes an sg13_hv_nmos switch that puts a 0.22 pF cap_cmim (C_SB) across the
input coil, which lowers the input tank's resonance. The sub-band keeps its
gain, match and noise, but the filtering above it is weak: 2.6 dB at 10 GHz
at typical (section 4.4).

The core (transistors, resistors and capacitors) is drawn. The PDK has no
inductor model for ngspice, so the coils stay outside the core as top-metal
ports and are simulated as lumped coupled inductors with a Q of 10 at 6 GHz.
Each winding has a series resistance of 2 pi 6 GHz L / 10 at every
frequency, 45.2 ohm for L_IN, and QR1, Q1's mirror in the bias block, copies
L_IN's resistance to set Q1's current. An L_IN with much less resistance at
DC raises Q1's current, and at the drawn coil's 7.84 ohm S11 misses its
-8 dB limit at typical and at the cold corners.

2. Ports
========

The amplifier cell ``alfspan`` has the ports below.

===== ========= ==========================================================
Port  Direction Function
===== ========= ==========================================================
RFIN  input     50 ohm RF input, AC-coupled inside the core
RFOUT output    low-impedance RF output of the emitter follower,
                AC-coupled, for a 50 ohm load; S22 is -1.0 to -2.4 dB
VCC   supply    1.425 to 1.575 V
VSS   ground    ground and substrate
IREF  input     100 uA reference current drawn out of the pin, which sits
                at 0.45 to 0.78 V
LP    input     mode select at CMOS level, low for high-gain, high for
                low-power
SB    input     band select at CMOS level, low for 2 to 10 GHz, high for
                the 2 to 3 GHz sub-band; pulled low inside the core by
                100 kohm, independent of LP
===== ========= ==========================================================

The drawn core ``alfspan_core`` adds the coil ports of the three networks
(in, c1, x1, n1, c2, x2, n2, c3, x3, n3), which the top level connects to
L_IN and to the coil pairs T1 to T3. Its ports are in, c1 to n3 and out
beside rfin, vcc, vss, iref, lp and sb.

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
LP and SB drive     1 kohm source with 1 ns edges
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

The table gives every row of the specification at every corner, with SB
low. All figures come from the extracted layout of the core (capacitance
only, with the sub-band switch drawn) in one run of ``signoff run
signoff/alfspan.toml --release`` (2026-12-24), which ended SIGNOFF PASS. The
model rows compare the real-number model with that extraction. In the
corner columns, s.c and s.h are slow_cold and slow_hot, f.c and f.h
fast_cold and fast_hot, x.c and x.h the slow-HBT crossings at -20 C and
85 C.

=============================== ========== ====== ====== ====== ====== ====== ====== ====== ====
Row                             Limit      tt     s.c    s.h    f.c    f.h    x.c    x.h    Unit
=============================== ========== ====== ====== ====== ====== ====== ====== ====== ====
S21 lowest, high-gain           >= 11      15.30  15.50  12.01  16.10  14.71  14.48  12.23  dB
S21 lowest, low-power           >= 5       13.31  13.80  10.27  14.32  12.39  12.44  10.13  dB
S11 highest, both modes         <= -8      -10.94 -10.20 -11.16 -10.14 -11.09 -10.57 -10.96 dB
Noise figure highest            <= 6.5     4.92   4.38   6.40   4.33   5.70   4.93   6.37   dB
Gain with a -22 dBm tone        >= 11      16.41  16.33  13.35  19.20  16.08  16.40  13.43  dB
Tone gain below small-signal    <= 1       0.52   0.63   0.38   0.89   0.46   0.72   0.41   dB
Current error 200 ns after LP   <= 3       0.006  0.049  0.013  0.002  0.004  0.002  0.002  %
Network against prototype       <= 0.5     0.40   0.38   0.37   0.41   0.42   0.37   0.37   dB
Lowest DC Vcb at 1.425 V        >= 0       2.0    2.5    5.4    0.6    1.4    2.1    4.4    mV
Highest Vce at 1.575 V          <= 1.6     1.437  1.437  1.375  1.526  1.434  1.505  1.419  V
Rollett K lowest                >= 1       41.6   46.4   67.2   22.3   40.4   37.7   66.5
Rollett delta highest           <= 1       0.920  0.913  0.897  0.938  0.927  0.934  0.923
Q1 current, RFIN DC-blocked     0.72-0.88  0.799  0.828  0.811  0.771  0.776  0.759  0.755  mA
Model S21 error at 6 GHz        <= 0.5     0.022  0.025  0.017  0.034  0.019  0.029  0.018  dB
Model settling to 3%            <= 200     61.6   66.0   55.1   58.0   52.2   47.7   45.6   ns
S22 highest, high-gain          record     -1.62  -1.94  -2.43  -1.03  -1.38  -1.70  -2.10  dB
S22 highest, low-power          record     -1.76  -1.99  -2.45  -1.15  -1.61  -1.75  -2.21  dB
IREF pin voltage                record     0.608  0.445  0.520  0.711  0.783  0.520  0.594  V
=============================== ========== ====== ====== ====== ====== ====== ====== ====== ====

S21, S11, S22, the noise figure and K are taken over 2 to 10 GHz (K and
delta over 0.1 to 30 GHz) in the modes that the row names. DC power, whose
row holds at typical alone, is 32.26 mW (at most 35) in high-gain mode. Both
stretch rows are met in the same run: S11 is at most -10.14 dB (aim -10),
and the noise figure is 4.92 dB at typical (aim 5). The lowest Vcb belongs
to a diode-connected reference. Q1's current with RFIN blocked is the
project's own row.

RFOUT is the emitter follower's output, a few ohms behind the 5 pF
coupling, so S22 stays near -1 to -2.5 dB. The gain figures hold into a
50 ohm load. The IREF pin sits one PMOS gate-source drop below VCC, at
0.45 V at slow_cold and 0.78 V at fast_hot, which is the compliance that the
receiver's bias generator must give when it draws 100 uA out of the pin.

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
S21 lowest, high-gain >= 11     14.50   15.27   15.81   0.32     dB
S21 lowest, low-power >= 5      12.52   13.30   13.84   0.31     dB
===================== ========= ======= ======= ======= ======== ====

4.3 Crossings
-------------

``make crossings`` ran every bench once on the extracted core at the six
crossings of the corners, outside CI, on the cells and layout of this
release, with the sub-band rows. No binding row and no row of the sub-band
missed there. The two slow-HBT crossings are also corners of every sign-off
run (section 4.1).

============================== ====== ====== ====== ===== ===== ===== ===== ====
Crossing                       S21 HG S21 LP S11    NF    Comp. Vce   Proto K
============================== ====== ====== ====== ===== ===== ===== ===== ====
fast, 85 C, 1.425 V            14.37  11.98  -11.08 5.73  0.51  1.434 0.41  44
slow, -20 C, 1.575 V           15.83  14.16  -10.15 4.37  0.51  1.437 0.39  44
slow HBT, fast RC, -20 C       14.48  12.44  -10.57 4.94  0.72  1.505 0.37  38
slow HBT, fast RC, 85 C        12.23  10.13  -10.96 6.37  0.41  1.419 0.37  66
fast HBT, slow RC, -20 C       17.97  16.12  -9.65  3.80  0.71  1.452 0.43  25
fast HBT, slow RC, 85 C        14.47  12.51  -11.17 5.42  0.39  1.375 0.42  38
============================== ====== ====== ====== ===== ===== ===== ===== ====

Gains, S11, the noise figure and compression are in dB and Vce in V. With
SB high the worst crossing figures are 14.39 dB of S21 in high-gain mode and
11.85 dB in low-power mode, -10.69 dB of S11 (fast HBTs, slow passives,
-20 C), a 6.44 dB noise figure and 0.61 dB of compression at 2.5 GHz. The
stretch row of S11 (-10 dB) misses at the cold fast-HBT crossing, at
-9.65 dB.

4.4 Sub-band mode
-----------------

With SB high, C_SB (0.22 pF) is switched across L_IN by a 100 um
sg13_hv_nmos at 0.45 um, which moves the input tank's resonance from about
4.5 GHz into the 2 to 3 GHz sub-band. SB and LP are independent, so there
are four modes. The table gives the project's own rows of the sub-band at
every corner, from the run of section 4.1.

=============================== ========== ====== ====== ====== ====== ====== ====== ====== ====
Row, SB high                    Limit      tt     s.c    s.h    f.c    f.h    x.c    x.h    Unit
=============================== ========== ====== ====== ====== ====== ====== ====== ====== ====
S21 lowest, high-gain           >= 11      16.82  17.05  15.93  16.09  16.09  14.46  14.39  dB
S21 lowest, low-power           >= 5       14.32  14.62  13.68  14.30  13.55  12.41  11.85  dB
S11 highest, both modes         <= -8      -14.27 -11.69 -17.00 -11.57 -17.55 -12.58 -18.34 dB
Noise figure highest            <= 6.5     4.98   4.45   5.89   4.36   5.76   4.98   6.44   dB
Noise figure at 3 GHz           record     4.74   4.24   5.89   3.91   5.47   4.54   6.21   dB
Gain, -22 dBm tone at 2.5 GHz   record     16.57  16.60  15.84  16.40  16.01  14.62  14.14  dB
Tone gain below small-signal    <= 1       0.50   0.62   0.52   0.49   0.43   0.49   0.42   dB
Rollett K lowest                >= 1       41.7   46.4   67.4   22.3   40.5   37.8   66.6
Rollett delta highest           <= 1       0.920  0.913  0.897  0.938  0.927  0.934  0.923
Q1 error 200 ns after SB edge   <= 3       0.0001 0.0002 0.0002 0.0001 0.0001 0.0003 0.0002 %
Q1 current step on SB rising    record     2.31   2.34   1.51   3.10   1.90   3.07   1.98   %
Q1 current step on SB falling   record     0.53   0.72   0.47   0.72   0.38   0.95   0.61   %
Model S21 error at 2.5 GHz      <= 0.5     0.050  0.048  0.044  0.049  0.050  0.052  0.052  dB
S22 highest, high-gain          record     -1.62  -1.94  -2.43  -1.03  -1.38  -1.70  -2.10  dB
S22 highest, low-power          record     -1.76  -1.99  -2.44  -1.15  -1.61  -1.75  -2.21  dB
=============================== ========== ====== ====== ====== ====== ====== ====== ====== ====

S21, S11, S22 and the noise figure are taken over 2 to 3 GHz, K and delta
over 0.1 to 30 GHz. The noise figure is highest at 2 GHz, and flat from 2
to 3 GHz at slow_hot.
At the hot slow-HBT corner Q1 carries 39 % of the added noise there, R3a
23 %, and the switch with C_SB and its hold resistor 0.5 % (1.1 % at
3 GHz). The SB-edge record (bench sbstep) drives SB through 1 kohm with
1 ns edges, high from 300 to 800 ns, and takes Q1's collector current from
the device. The step is the largest departure after the edge. A reading
of the same records outside the bench finds Q1 back within 0.1 % of its
final current at most 8.1 ns after either edge, at every corner.

The sub-band's attenuation is S21 at 4, 6 and 10 GHz below its lowest from
2 to 3 GHz, in high-gain mode with SB. The table gives it at every corner.
Its stretch row, at least 6 dB at 10 GHz at typical, is missed, and
stands in ``signoff/pending`` under a key of the project's own, since a
stretch row gates nothing in signoff.

=========== ====== ====== ====== ====== ====== ====== ====== ====
Attenuation tt     s.c    s.h    f.c    f.h    x.c    x.h    Unit
=========== ====== ====== ====== ====== ====== ====== ====== ====
4 GHz       -0.53  -0.36  0.96   -3.10  -0.77  -2.40  -0.09  dB
6 GHz       0.42   0.65   2.99   -3.67  0.08   -2.25  1.16   dB
10 GHz      2.64   2.62   5.30   -1.06  2.51   -0.05  3.30   dB
=========== ====== ====== ====== ====== ====== ====== ====== ====

At the fast corners and the cold slow-HBT corner the full band's gain rises
with frequency, so S21 above the sub-band stays above its lowest in the
sub-band. C_SB is held at 0.22 pF by the noise rows. With SB low the
switch's off capacitance stays in series with C_SB on the input node, and a
larger C_SB or switch moves the full band's noise figure at slow_hot and the
sub-band's at the hot slow-HBT corner past 6.45 dB (design notes 1.24).

The switch node carries 17.8 fF of extracted wiring and the input node
96.2 fF (68.8 fF of it to ground), from pex of ``signoff run
signoff/alfspan_core.toml``. An ac run of the switch's extracted devices,
C_SB and their wiring, taken from that netlist and run outside the project,
gives the capacitance that SB low leaves on the input node and the series
resistance that SB high puts behind C_SB.

=================== ============= ===============
Corner              SB low (fF)   SB high (ohm)
=================== ============= ===============
tt                  42.3          29.8
fast_cold           40.5          20.6
slow_hot            44.2          45.1
=================== ============= ===============

The budget of the sub-band's design was at most 0.1 pF left on the input
node with SB low.

.. image:: subband.png

4.5 Reference current
---------------------

``make iref`` runs the sparam and noise benches at typical with IREF at 90
and 110 uA, on the extracted core. The table gives its record beside the
100 uA figures of section 4.1.

============================ ====== ====== ====== ====
Figure                       90 uA  100 uA 110 uA Unit
============================ ====== ====== ====== ====
S21 lowest, high-gain        14.76  15.30  15.74  dB
S21 lowest, low-power        12.64  13.31  13.87  dB
S11 highest, both modes      -11.13 -10.94 -10.60 dB
Noise figure highest         5.13   4.92   4.75   dB
S21 lowest, high-gain, SB    16.29  16.82  17.27  dB
S11 highest, SB              -15.93 -14.27 -12.81 dB
Noise figure highest, SB     5.19   4.98   4.81   dB
============================ ====== ====== ====== ====

Every stage current follows IREF, so a 10 % error moves S21 by about
0.5 dB. The noise stretch aim of 5 dB at typical is missed at 90 uA.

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
typical in high-gain mode with SB low, and takes IIP3 from the fundamentals
and the larger third-order product. It runs outside CI, in about 90 s on
one core. Its record is given below, with the tone power swept by
``signoff sim benches/iip3.toml iip3 --corner tt --at pin_dbm=P``, on the
release's core with the sub-band switch drawn. The committed tone power is
-35 dBm per tone, where the products grow 3.04 to 3.09 dB per dB.

============== ====== ============ ============= =========
Power per tone Gain   IM3, 4.9 GHz IM3, 5.2 GHz  IIP3
============== ====== ============ ============= =========
-40 dBm        17.40  -60.76 dBc   -60.94 dBc    -9.62 dBm
-35 dBm        17.35  -50.56 dBc   -50.74 dBc    -9.72 dBm
-30 dBm        17.17  -40.10 dBc   -40.27 dBc    -9.95 dBm
-25 dBm        16.54  -28.41 dBc   -28.57 dBc    -10.80 dBm
============== ====== ============ ============= =========

The recorded IIP3 is -9.72 dBm at -35 dBm per tone. The products sit about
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
sb     logic in  band select, as the SB pin
rfout  real out  voltage into a matched 50 ohm load, so rfout = S21 rfin
====== ========= ==============================================================

The model runs at 120 GS/s and reads its parameters from a file given by the
parameter ``PARAMS`` or the plusarg ``+params=FILE``. ``meas/model.py`` writes
that file for each corner of every sign-off run (``model_params.txt`` in the
model bench's run folder). The noise seed is ``SEED`` or ``+seed=N``. The
model stops with ``$fatal`` on an unknown lp or sb, a NaN or infinite rfin or
rfout, and a missing or garbled parameter file.

6.2 Equations
-------------

Each sample, the input gets the input-referred noise, passes the cubic law,
and feeds two 96-tap FIR filters, one for each LP mode of the band that sb
selects, whose outputs are blended by the mode state m (0 high-gain,
1 low-power):

- x_n = rfin + e_n sqrt(fs / 2) N(0, 1)
- x_c = x_n - k3 x_n^3, held at its peak beyond 1 / sqrt(3 k3)
- rfout = (1 - m) sum h_hg[k] x_c[n-k] + m sum h_lp[k] x_c[n-k]
- after an LP edge, m = target + (m_edge - target) sum w_j exp(-t / tau_j)

e_n and k3 are blended by m in the same way. There are four sets of taps,
e_n and k3: high-gain and low-power with SB low and with SB high. The
full-band taps are fitted to the transistors' S21 from 1 to 30 GHz with
weight 1 from 2 to 10 GHz and 0.1 outside, and to no gain at DC with weight
3, leaving out every point within 0.25 GHz of 6 GHz. The sub-band taps are
fitted to the transistors' S21 with SB high in the same way, leaving out
every point from 2.25 to 2.75 GHz. SB is a static pin, so a change of sb
swaps the taps, e_n and k3 at the next sample, with no settling of its own.
The noise density is the band average from .noise, referred to the incident
wave, over 2 to 10 GHz for the full band and 2 to 3 GHz with SB. k3 comes
from the gain drop of the -22 dBm tone run, which keeps 1 - 0.75 k3 A^2 of
the small-signal gain, at 6 GHz, and at 2.5 GHz in high-gain mode with SB.
Low-power mode with SB takes low-power mode's k3, because no tone runs
there. The settling weights w_j belong to
eleven fixed time constants from 0.5 to 500 ns and fit the mean departure of
Q2's and Q3's currents after each edge. Q3's current swings past its final
value before it settles, so one time constant cannot follow it.

The model is valid from 2 to 10 GHz, and from 2 to 3 GHz with SB high.
Between DC and 1 GHz the fit holds no point, and the taps pass at most 0.003
of a DC input.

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
tt                  16.93  16.91  0.022 0.592 4.40  124   -9.7    61.6    87.0
slow_cold           16.95  16.93  0.025 0.541 3.91  148   -10.4   66.0    102.4
slow_hot            13.73  13.71  0.017 0.759 5.89  91    -8.3    55.1    88.6
fast_cold           20.09  20.06  0.034 0.480 3.33  207   -11.9   58.0    80.1
fast_hot            16.54  16.52  0.019 0.670 5.11  110   -9.2    52.2    73.1
slowhbt_fastrc_cold 17.12  17.09  0.029 0.552 4.02  169   -11.0   47.7    64.7
slowhbt_fastrc_hot  13.84  13.82  0.018 0.769 5.97  98    -8.7    45.6    55.9
=================== ====== ====== ===== ===== ===== ===== ======= ======= ======

S21 and its error are in dB for high-gain mode, e_n in nV/sqrt(Hz), the band
average noise figure in dB, k3 in 1/V^2, IIP3 in dBm and the settling times
in ns. In low-power mode the model's 6 GHz error is at most 0.105 dB
(fast_cold), its k3 is 194 to 716 1/V^2, and its noise figure 0.17 to
0.40 dB above high-gain mode's. The fitted taps stay within 0.017 dB of the
transistors' S21 from 2 to 10 GHz in high-gain mode and within 0.043 dB in
low-power mode. The model's amplitude settles sooner than the current
because a 3% change of the amplitude is about a tenth of the step between
the two modes' gains, while the current is held to 3% of its whole step.

With SB high the model's S21 is measured from a 5 mV 2.5 GHz tone, against
the transistors' .ac point at 2.5 GHz. The table gives the sub-band sets.

=================== ====== ====== ===== ===== ===== ===== ======= ======
Corner              S21    Model  Error e_n   NF    k3    Error   Fit
                    2.5    S21                avg   HG    LP      LP
=================== ====== ====== ===== ===== ===== ===== ======= ======
tt                  17.07  17.02  0.050 0.640 4.84  118   0.016   0.058
slow_cold           17.22  17.17  0.048 0.585 4.33  143   0.026   0.077
slow_hot            16.36  16.32  0.044 0.756 5.86  123   0.039   0.057
fast_cold           16.89  16.84  0.049 0.563 4.12  116   0.052   0.052
fast_hot            16.45  16.40  0.050 0.725 5.59  104   0.005   0.037
slowhbt_fastrc_cold 15.11  15.06  0.052 0.630 4.74  114   0.018   0.055
slowhbt_fastrc_hot  14.57  14.51  0.052 0.809 6.30  100   0.016   0.039
=================== ====== ====== ===== ===== ===== ===== ======= ======

S21, the errors and the fit are in dB, e_n in nV/sqrt(Hz) and the noise
figure in dB, averaged from 2 to 3 GHz, and k3 in 1/V^2. The fitted taps
stay within 0.030 dB of the transistors from 2 to 3 GHz in high-gain mode
with SB, and the last column gives low-power mode's. The model stays below
the transistors by about 0.05 dB at 2.5 GHz, inside the window that the
fit leaves out.

.. image:: settling.png

6.4 Model testbench
-------------------

``make model-test`` runs ``model/alfspan_tb.sv`` in CI on a hand-written
parameter file with known answers (``tests/cases/model_params.txt``). It
checks the noise, the gain in both modes, compression and the clamp in both
modes, settling after both edges (one and two time constants), the gain at
2.5 GHz in all four modes, SB switching the band in and out, the noise and
compression with SB, LP settling with SB, that no output is unknown or NaN,
and that a garbled parameter file stops the model. All 24 checks pass.

7. Layout
=========

The core measures 374 by 282 um (105,468 um2). Its extraction adds
2,777 fF of wiring capacitance. ``signoff run signoff/alfspan_core.toml
--release`` finds no DRC violation, matches 72 devices and 17 ports in LVS,
and holds the tone gain row on the extraction at every corner. The drawing
script also measures LU.b (at most 12.6 um to a substrate tie, in the
sub-band switch) and every wide-metal space. The sub-band switch, C_SB and
their three rppd resistors sit in the top left corner, above the input
coupling MIMs, with C_SB's top plate 4.5 um from the input node's strip.

.. image:: alfspan_core.png

8. Verification
===============

CI (``.ci/run``, which calls ``make test``) runs the measurement and
layout-rule unit tests, the model testbench, the drawing of the core, and
``signoff run`` on every configuration over every corner, the mismatch
samples and the planted faults: the amplifier, the drawn core, the drawn
coils (section 10.3) and the amplifier on the drawn coils' models
(section 10.4). Each planted fault is a patch applied to a
copy of the project, and the table lists what catches it.

================================================ ==========================================
Planted fault                                    Caught by, in the release run
================================================ ==========================================
T1's coils coupled series-aiding                 network against prototype, 9.1 to 12.6 dB
Splitter dummies with their gates on IREF        LVS of the drawn core
Gain stages' base feed in rhigh at 0.5 um        model settling, 153 to 416 ns, over 200 ns at 6 of 7 corners
Sub-band switch's drain on C_SB's top plate      S11 with SB, -6.97 to -3.38 dB, over -8 dB at every corner
================================================ ==========================================

9. Figure of merit
==================

With the extracted figures at typical from the run of section 4.1, S21 of
15.30 dB (5.82) at its lowest in the band, 8 GHz of bandwidth, 32.26 mW and a
noise figure of 4.92 dB at its highest in the band (F = 3.11), the figure of
merit S21 x BW / (Pdc x (F - 1)) is 0.68 GHz/mW.

10. Drawn coils
===============

The rows of sections 4 to 9 rest on lumped coils, as the specification
allows. This section draws each coil as it would be built at the design's
present values, solves it with an EM solver, fits a model to it, and runs
the same amplifier on those models. It is a measurement for a later
re-centring of the design on buildable coils; the binding figures stay
those of section 4.

10.1 The coils
--------------

``layout/coils.py`` draws L_IN as the kit's inductor2 and T1, T2 and T3 as
two-winding transformers of the project's own drawing, TopMetal2 over
TopMetal1, each winding running the same way from its pin to the joint so
that the pair couples with a positive sign. T2 and T3 share one drawing.
``make em`` (2026-12-24) solved each with Palace from 0.1 to 30 GHz in a
ground frame, one solve at a time. L and Q are those of one end with the
other grounded (for a pair, each winding with the other open and x
grounded). The own capacitance is 1 / (omega_r^2 L) at the self-resonance
omega_r, with L where it is flattest. The DC resistance comes from the
drawn layout.

============================ ============== ============== ==============
Figure                       L_IN           T1             T2, T3
============================ ============== ============== ==============
Drawing                      inductor2      stacked pair   stacked pair
Turns, width, space          7, 8.5, 2.1 um 4.875, 5, 2 um 1, 8 um
Outer size                   274.9 um       224.6 um       178 um
Cell, bounding box           116,240 um2    81,464 um2     48,812 um2
Lumped value                 12 nH          9.08 nH, 0.76  0.4 nH, 0.5
L where flattest             12.05 nH       8.99/8.77 nH   -
L at 2 GHz                   16.95 nH       9.25/9.13 nH   0.373/0.385 nH
L at 6 GHz                   above SRF      30.3/29.5 nH   0.369/0.380 nH
L at 10 GHz                  above SRF      above SRF      0.372/0.385 nH
Q at 2 GHz                   7.0            6.2/4.8        5.0/3.6
Q at 6 GHz                   above SRF      1.5/1.1        11.8/9.1
Q at 10 GHz                  above SRF      above SRF      15.6/13.2
k, with its sign             -              +0.82 (1.2 G)  +0.49
Self-resonance               3.37 GHz       6.63/6.51 GHz  none to 30 GHz
Own capacitance              185 fF         64/68 fF       none
DC resistance                7.84 ohm       10.24/15.58    1.00/1.43 ohm
============================ ============== ============== ==============

Two figures of a pair are its two windings, TopMetal2 first. L_IN is
flattest at 0.5 GHz, T1 at 1.2 GHz. T1's k is +0.84 at 2 GHz; the layout
script's filament estimate gave +0.85, and 0.76 is the lumped value. Each
end of L_IN has 56 fF to the frame at 0.1 GHz; Magic's extraction of the
cell gives 140 fF in all.

================ ======== ========== ========== ========= ============
Solve            Mesh     Unknowns   Wall time  Memory    Ranks
================ ======== ========== ========== ========= ============
L_IN             4 um     722,556    1,266 s    11.18 GB  4
T1               4 um     784,368    2,013 s    12.07 GB  4
T2, T3           3 um     358,418    660 s      5.54 GB   4
================ ======== ========== ========== ========= ============

Each solve is of order 2 with surface conductors, whose loss the solver's
authors find reads peak Q of top-metal coils high, by 18 to 30 %. T1's time
is longer than its size suggests because a sign-off run shared the machine.
T1 was solved with port 1 reversed; its S-parameters were corrected by
negating that port's row and column, which is the exact effect of a port's
polarity (design notes, 1.33).

10.2 Models and their fit
-------------------------

``make coil-models`` fits each solve by vector fitting (scikit-rf 2.3.0)
with the lowest order that stays passive, pins each winding to its drawn
DC resistance below 20 MHz, refuses a pair whose T-equivalent tap
inductance is negative, and writes ``cells/coil_models.spice``, which
names its generator and the sha256 of each solve. The fit errors are those
it records: the largest S-parameter error over 0.1 to 30 GHz, and the
largest L and Q errors below 0.8 of the self-resonance and from 2 to
10 GHz.

=========== ====== ========= ========= ========= ========= =========
Model       Poles  abs(dS)   L error   Q error   L, 2-10   Q, 2-10
=========== ====== ========= ========= ========= ========= =========
L_IN        5      0.0058    7.92 %    11.14 %   0.16 %    1.37 %
T1          10     0.0120    12.31 %   13.29 %   0.06 %    0.37 %
T2, T3      3      0.0012    23.41 %   27.27 %   0.60 %    2.72 %
=========== ====== ========= ========= ========= ========= =========

The large L and Q errors lie near 0.1 GHz, where the DC pin takes over from
the solve's surface conductors, whose resistance there is too low; from 2
to 10 GHz each model holds L within 0.6 % and Q within 2.7 %. The unit
tests fit a known passive network back, refuse a pair of the wrong sign,
stop on a garbled solve, and run the written models in ngspice.

10.3 The drawn cells
--------------------

``signoff run signoff/alfspan_coils.toml`` (2026-12-24) ends SIGNOFF OPEN.
The kit's DRC of all three cells is clean. L_IN passes LVS as the kit's
inductor2 (1 device, 3 ports) and its extraction, the project's netlist of
the drawn inductor2 in ``cells/coil_lin_layout.spice``, holds its own row:
12.56 nH at 1 GHz (10.8 to 13.2 nH) at every corner. The kit's LVS has no
transformer, and signoff extracts a cell through Magic, which shorts a
transformer's windings, so LVS and extraction of T1 and T2 stand open in
``signoff/pending`` with reasons that start with 'tool:'. Their DRC and
their EM solves with the fitted models stand in.

10.4 The amplifier on the drawn coils
-------------------------------------

``signoff/alfspan_em.toml`` includes the same locked limits and runs every
bench on the same extracted core with the fitted models in place of the
lumped coils. The table gives every row at every corner from ``signoff run
signoff/alfspan_em.toml`` (2026-12-24), which ends SIGNOFF OPEN with
16 of 28 rows met and every miss in ``signoff/pending``, beside each row's
worst figure on the lumped coils from the run of section 4.1 repeated on
2026-12-24. signoff marks these rows "on the schematic" because the coil
cells have no layout; the core is extracted. A star marks a missed corner.
The table is printed by ``python -m em.compare --corners``.

======================= ============ ========= ========= ========= ======== ========= ========= ========= ========= ====
Row                     Limit        Lumped    tt        s.c       s.h      f.c       f.h       x.c       x.h       Unit
======================= ============ ========= ========= ========= ======== ========= ========= ========= ========= ====
amplifies_tt            >= 11        16.41     15.28     -         -        -         -         -         -         dB
amplifies               >= 11        13.35     15.28     15.13     11.95    17.84     14.96     14.98     12.16     dB
s21_high_gain           >= 11        12.01     2.835*    3.012*    -1.747*  6.455*    2.1*      3.051*    -1.265*   dB
s21_low_power           >= 5         10.13     0.872*    1.345*    -3.501*  4.213*    -0.2017*  1.015*    -3.346*   dB
s11                     <= -8        -10.14    -3.28*    -3.254*   -3.239*  -3.152*   -3.258*   -3.259*   -3.192*   dB
noise_figure            <= 6.5       6.401     14.13*    13.29*    17.74*   11.46*    15.4*     13.21*    17.43*    dB
compression             <= 1         0.8923    0.3096    0.3567    0.2225   0.4782    0.2854    0.3876    0.2471    dB
mode_settling           <= 3         0.0492    0.02626   0.02129   0.02739  0.01522   0.01604   0.005265  0.003087  %
dc_power                <= 35        32.26     33.56     -         -        -         -         -         -         mW
prototype_match         <= 0.5       0.4159    11.08*    11.39*    11.17*   11.01*    10.81*    11.43*    11.22*    dB
vcb_low_supply          >= 0         0.0006405 0.001946  -0.04258* 0.005247 0.0006369 0.001357  0.002044  0.004319  V
vce_high_supply         <= 1.6       1.526     1.393     1.39      1.358    1.475     1.394     1.459     1.397     V
stability_k             >= 1         22.28     19.4      22.15     37.84    8.893     18.97     17.77     35.82
stability_delta         <= 1         0.9376    0.968     0.9633    0.9602   0.9742    0.9722    0.9721    0.97
s21_high_gain_mismatch  >= 11        14.5      2.107*    -         -        -         -         -         -         dB
s21_low_power_mismatch  >= 5         12.52     0.1521*   -         -        -         -         -         -         dB
model_s21               <= 0.5       0.03446   0.0289    0.03151   0.03294  0.03115   0.02662   0.03012   0.02811   dB
model_settling          <= 200       66.03     62.14     72.65     382.6*   57.81     52.25     51.57     244.6*    ns
s11_stretch             <= -10       -10.14    -3.28*    -3.254*   -3.239*  -3.152*   -3.258*   -3.259*   -3.192*   dB
noise_figure_stretch    <= 5         4.925     14.13*    -         -        -         -         -         -         dB
q1_bias_blocked         0.72 to 0.88 0.7525    1.592*    1.72*     1.392*   1.742*    1.459*    1.56*     1.292*    mA
s21_high_gain_subband   >= 11        14.39     16.81     16.79     14.55    17.24     16.34     15.37     14.06     dB
s21_low_power_subband   >= 5         11.85     14.17     14.41     12.3     15.25     13.43     13.11     11.33     dB
s11_subband             <= -8        -11.57    -7.349*   -6.338*   -9.734   -5.571*   -8.936    -6.744*   -10.43    dB
noise_figure_subband    <= 6.5       6.44      6.704*    6.051     8.371*   5.699     7.622*    6.297     8.401*    dB
compression_subband     <= 1         0.6169    0.3872    0.4689    0.3622   0.4089    0.3479    0.3898    0.3271    dB
stability_k_subband     >= 1         22.29     19.42     22.16     37.91    8.895     18.99     17.77     35.86
stability_delta_subband <= 1         0.9376    0.968     0.9633    0.9602   0.9742    0.9722    0.9721    0.97
subband_settling        <= 3         0.0002906 0.0004172 0.0001482 3.44e-05 0.0002542 0.0001675 0.0001649 0.0002529 %
model_s21_subband       <= 0.5       0.05205   0.06467   0.05607   0.04617  0.06586   0.07137   0.06744   0.07166   dB
attenuation_stretch     >= 6         2.639     14.74     -         -        -         -         -         -         dB
======================= ============ ========= ========= ========= ======== ========= ========= ========= ========= ====

T1 is the cause of most misses: its windings turn capacitive at 6.5 GHz,
inside the band, so the first load loses its peaking, S21 falls by 9.6 to
13.8 dB, and the later stages' noise is referred through less gain. L_IN's
own 185 fF joins the input tank and moves it from 4.5 GHz to near 3 GHz,
which takes S11 to -3.2 dB. Its 7.84 ohm of DC resistance, against the
lumped coil's 45.2 ohm, which QR1's 452 ohm copies, doubles Q1's current.
The model's settling misses at the two hot corners for another reason: the
model's own noise, set from the band-average noise figure of 11.5 to
11.7 dB that the model bench reads from the transistors' noise run there,
moves the 1 ns envelope blocks of its 6 GHz tone by 0.7 % rms, and a block
3.1 % off the final amplitude at 380 ns ends the count, while at slow_hot
the fitted departure of the gain-stage currents is below 0.3 % from 150 ns
on. The model's S21 still follows the transistors within 0.08 dB. Compression, the mode settling, stability, DC power and Vce hold,
and the sub-band's S21 holds, since T1 is still inductive from 2 to 3 GHz
(9.25 nH at 2 GHz). The attenuation stretch row is met on the drawn coils
only because T1 resonates inside the full band.

10.5 One coil at a time
-----------------------

``make coil-swap`` (2026-12-24, 17 minutes on 8 cores) runs every bench at typical
on the extracted core with one place at a time on its drawn coil's model
and the others lumped. A star marks a missed row.

======================= =================== ========= ========== ========= ======== =========
Row                     Bound               Lumped    L_IN drawn T1 drawn  T2 drawn T3 drawn
======================= =================== ========= ========== ========= ======== =========
amplifies_tt            >= 11 dB            16.41     18.01      14.29     16.11    15.98
amplifies               >= 11 dB            16.41     18.01      14.29     16.11    15.98
s21_high_gain           >= 11 dB            15.3      14.6       5.196*    14.79    14.44
s21_low_power           >= 5 dB             13.31     12.62      3.206*    12.82    12.48
s11                     <= -8 dB            -10.94    -3.469*    -10.35    -10.97   -10.94
noise_figure            <= 6.5 dB           4.925     9.854*     10.74*    5.098    5.06
compression             <= 1 dB             0.5223    0.5719     0.3625    0.5077   0.5112
mode_settling           <= 3 %              0.005526  0.02647    0.005474  0.005526 0.005532
dc_power                <= 35 mW            32.26     33.45      32.31     32.3     32.3
prototype_match         <= 0.5 dB           0.3991    0.3982     10.81*    0.3957   0.3987
vcb_low_supply          >= 0 V              0.001971  0.001946   0.001971  0.001971 0.001971
vce_high_supply         <= 1.6 V            1.437     1.484      1.369     1.427    1.436
stability_k             >= 1                41.63     20.66      39.69     41.96    41.26
stability_delta         <= 1                0.9195    0.9681     0.9196    0.9195   0.9195
model_s21               <= 0.5 dB           0.02172   0.02607    0.02652   0.02137  0.02161
model_settling          <= 200 ns           61.55     61.79      62.07     57.98    61.59
s11_stretch             <= -10 dB           -10.94    -3.469*    -10.35    -10.97   -10.94
noise_figure_stretch    <= 5 dB             4.925     9.854*     10.74*    5.098*   5.06*
q1_bias_blocked         >= 0.72, <= 0.88 mA 0.7978    1.59*      0.798     0.7978   0.7978
s21_high_gain_subband   >= 11 dB            16.82     18.86      15.28     16.71    16.71
s21_low_power_subband   >= 5 dB             14.32     16.34      12.64     14.2     14.18
s11_subband             <= -8 dB            -14.27    -7.447*    -14.15    -14.27   -14.27
noise_figure_subband    <= 6.5 dB           4.984     4.261      7.805*    5.156    5.118
compression_subband     <= 1 dB             0.5026    0.6161     0.3855    0.4946   0.4996
stability_k_subband     >= 1                41.69     20.68      39.73     42.02    41.32
stability_delta_subband <= 1                0.9195    0.968      0.9196    0.9195   0.9195
subband_settling        <= 3 %              0.0001307 6.119e-05  8.407e-05 0.000193 0.0001393
model_s21_subband       <= 0.5 dB           0.0496    0.06796    0.05039   0.04964  0.04961
attenuation_stretch     >= 6 dB             2.639     4.986*     11.29     3.052*   3.399*
======================= =================== ========= ========== ========= ======== =========

The design notes, chapter 2, give the bounds that these figures set on
buildable coils and what they imply for re-centring.

11. Limitations and what was not run
====================================

- The noise figure aim of 6 dB at every corner, a design target below the
  specification's 6.5 dB, is missed at slow_hot (6.40 dB) and at the hot
  slow-HBT crossing (6.37 dB, and 6.44 dB with SB), extracted, in the run of
  section 4.1.
- The sub-band's attenuation misses its stretch row: 2.64 dB at 10 GHz at
  typical against 6 dB, and none at the fast corners (section 4.4).
- RFOUT is not matched to 50 ohm (S22 of -1.0 to -2.4 dB).
- S21 peaks near 15 GHz, above the band, by up to 2.2 dB over the in-band
  maximum in high-gain mode and 3.0 dB in low-power mode (fast_cold).
- The capacitance that the switch leaves on the input node comes from an ac
  run of its extracted parts outside the project, at three corners.
- The binding coils are lumped, with a series resistance fixed at its value
  for a Q of 10 at 6 GHz, and extraction gives capacitance only. The coils
  drawn at the present values were solved by Palace outside CI (section 10)
  and miss 12 rows in the EM configuration; the pads have no EM view.
- The transformers' LVS and extraction stand open, because the kit's decks
  have no transformer (section 10.3).
- IIP3 was run at typical alone. Mismatch was run at typical alone, on the
  bias mirrors.
- Noise comes from .noise. The model's noise is a white density, the band
  average, and has no frequency shape.
- The crossings run outside CI.
