=========================
alfspan design review
=========================

1. Scope
========

The plan of alfspan was reviewed before design work by reviewers who had only
the requirements and the plan. Each finding below gives the failing case, its
severity, the fix (or the reason there is none yet) and the test or run that
covers it. Figures in sections 2 and 3 are from the first build's schematic
(estimated wire loads, lumped coils), from ``signoff run
signoff/alfspan.toml`` at that build. Sections 4 to 8 name their own runs,
and whether a figure comes from the schematic or the extracted core.

2. Findings on the plan
=======================

The first review worked seven cases through the plan by hand.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A matched common-base stage refers its load noise as 4 Rs/R3a. With
       R3a at 125 ohm and a noisy second stage the noise figure came to
       6.9 to 7.4 dB at typical.
     - serious
     - Q1 carries most of the gain with R3a of 250 ohm at 0.8 mA, the later
       stages have gains near 1 and base feeds of 10 kohm.
     - The noise bench at all five corners, printing each device's share at
       2, 6 and 10 GHz. At typical and 6 GHz Q1 takes 41 % of the added
       noise, R3a 25 %, the stage of Q2 12 %, that of Q3 10 % and the buffer 9 %,
       of which its base stopper takes 7 %.
       The noise figure is 5.40 dB at typical and 6.24 dB at fast_hot.
   * - R2
     - A series-aiding tapped coil puts -M in the tap branch, and the
       converted network leaves its prototype.
     - serious
     - L1 from ck to xk and L2 from nk to xk, dots at ck and nk, positive k.
       ``meas.transformer`` also returns the T-equivalent.
     - ``tests/test_transformer.py`` compares the T-equivalent with the star
       form of the pi for LD1 equal to LD2, and flags the series-aiding
       connection. The network bench uses the netlist's own coupling
       statement, and the planted fault ``series_aiding_coil`` must fail
       prototype_match (it does, in the faults check). The prototype error
       is 0.30 dB at typical and 0.48 dB at fast_cold.
   * - R3
     - With the 50 ohm port shunting L_IN at DC, Q1's current followed the
       bench rather than the design.
     - minor
     - Superseded by S2 below: RFIN is AC-coupled inside the core.
     - The sparam bench prints Q1's current with the DC-coupled port, and
       the bias bench with RFIN blocked by 100 pF. Both give 0.797 mA at
       typical, and the bias bench holds the project's own row
       q1_bias_blocked (0.72 to 0.88 mA) at 0.769 to 0.826 mA over the
       corners.
   * - R4
     - rsil drops grow 1.35 times at slow_hot while Vbe falls only to about
       0.80 V, so Q3 reached Vcb = -9 mV. At 1.575 V in low-power mode the
       halved drop put Q3 at Vce = 1.594 V with the tone.
     - serious
     - Dropping resistors are rppd, an LP-bridged rppd holds each gain
       stage's collector level in both modes, and the rule is evaluated at
       both binding cases.
     - The headroom bench at every corner. At slow_hot and 1.425 V in
       high-gain mode the DC Vcb is 200 mV for Q1, 95 mV for Q2, 69 mV for
       Q3 and 367 mV for Q4 (slow_cold: 162, 130, 111 and 192 mV). At
       1.575 V in low-power mode the highest Vce with the tone is 1.42 V at
       fast_cold and 1.40 V at fast_hot (Q3 and Q2). The highest Vce of
       any mode is 1.545 V (Q2, high-gain, fast_cold).
   * - R5
     - Q4's fT rises at fast_cold while an rsil stopper falls to 0.735
       times its value, so Rollett K could drop below 1.
     - serious
     - The stopper is rppd (100 ohm), with the sink's drain capacitance in
       place.
     - The sparam bench at fast_cold: K is 51 at 18.6 GHz in high-gain mode
       and 112 at 1.0 GHz in low-power mode. The plus and minus 30 % sweep
       of the stopper has not been run yet and is listed as open.
   * - R6
     - With its base fed from VCC, Q4 sat at Vcb near zero and the sink had
       about 0.3 V at slow_cold.
     - minor
     - Q4's base is fed through 11 kohm of rppd, so its own base current
       drops the base 0.15 V below VCC at typical.
     - The headroom bench records Q4's DC Vcb, its lowest instantaneous Vcb
       and the sink's lowest Vds. The drop follows Q4's current gain, from
       52 mV at fast_cold to 367 mV at slow_hot (both at 1.425 V), so the sink falls to
       0.10 V at slow_hot and 0.14 V at slow_cold with the tone, and Q4's
       Vcb swings to -0.13 V at its lowest. This is
       still open: the base feed needs a bias current of its own.
   * - R7
     - One MIM is limited to 5,625 um2, so the 10 pF and 20 pF capacitors
       cannot be single devices.
     - minor
     - Large capacitors are arrays of 4.9 pF units.
     - DRC of the drawn core in ``signoff/alfspan_core.toml``. Every
       cap_cmim is a unit of at most 57.7 um square, and DRC reports no
       violation.

3. Findings from the second review
==================================

A second reading of the plan found two more cases. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The binding rows apply to the extracted core, but the plan judged the
       schematic in the models configuration and gave the analog
       configuration a single row. A wiring loss of 1 dB on c1 and n1 would
       pass unseen.
     - serious
     - Once alfspan_core is drawn it becomes the listed cell with its
       layout, so every binding bench simulates its extraction at every
       corner, and each figure must read extracted.
     - ``signoff/alfspan.toml`` lists alfspan_core with its layout, so
       every bench simulates the extraction at every corner and the run's
       table reads "met" rather than "met on the schematic" (section 7).
   * - S2
     - QR1 copied L_IN in parallel with the 50 ohm source, a DC path that
       the requirements do not promise. Behind a blocking capacitor Q1
       would drop to 0.6 mA and S21 by about 1.1 dB.
     - serious
     - A 9.8 pF cap_cmim (two units) AC-couples RFIN to the node of L_IN and
       Q1's emitter, and QR1's 452 ohm emitter resistor copies L_IN's 45 ohm
       alone.
     - The own row q1_bias_blocked, run by the bias bench at every corner,
       as under R3. A scratch copy with the plan's connection (no blocking
       capacitor, QR1 copying 23.7 ohm) gave 0.608 mA on the bias bench at
       typical, which that row fails. The copy was run by hand and is not
       part of CI.

4. Findings on the first build
==============================

The first build (schematic, estimated wire loads) was simulated at every
corner and at six crossings, and six faults were found. The figures in the
last column are from the extracted core, made by ``signoff run
signoff/alfspan.toml`` and ``make crossings`` on the layout that
``layout/alfspan_core.py`` draws. Section 7 sets them beside the schematic
with estimated loads.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Gain deviation of 1.27 dB at fast_cold and 1.06 dB with slow HBTs
       and fast passives at -20 C. The mirrors held the gain stages'
       current fixed while rsil fell to 0.735 of its value, so Q2 and Q3
       cut off on the negative peaks.
     - serious
     - QR2 and QR3 have rppd emitter resistors, so each stage's emitter
       drop follows a stable rppd drop. QR3 takes more than half of its
       current from the supply through two rppd resistors, so Q3's drop grows at the
       high supply and shrinks at the low one (design notes 1.10 and 1.14).
     - The compression row at every corner, the two slow-HBT crossings
       among them: 0.90 dB at fast_cold, 0.73 dB at the cold crossing,
       0.53 dB at typical.
   * - D2
     - High-gain S21 peaked at 25.9 dB at 18.1 GHz at typical, 10 dB over
       the band, because T1 resonates in series with Q1's collector and
       Q2's input and R3a sits behind the tap branch.
     - serious
     - A 3.5 kohm rppd from c1 to n1 inside the core. The network bench's
       prototype copy contains the same core, so the damper stands in both
       networks that it compares.
     - The sparam bench prints the S21 peak from 0.1 to 30 GHz, its
       frequency and its height over the in-band maximum in each mode. The
       highest point above 10 GHz is 2.36 dB over the in-band maximum in
       high-gain mode and 3.10 dB in low-power mode, both at 15.4 GHz at
       fast_cold. The low-power figure misses the 3 dB aim by 0.1 dB.
   * - D3
     - Noise figure of 6.24 dB at fast_hot and 6.90 dB with slow HBTs and
       fast passives at 85 C.
     - serious
     - R3a from 250 to 300 ohm with R_D1 cut to 41 ohm, Q2 at Nx=8, Q4's
       base stopper from 100 to 30 ohm. The 400 ohm R3a of the review's
       trial broke the prototype match (design notes 1.9).
     - The noise row at every corner: 6.36 dB at the hot crossing, 6.13 dB
       at slow_hot, 4.92 dB at typical, which meets the 5 dB stretch row.
       The aim of 6 dB at every corner is missed by 0.36 dB at the hot
       crossing and by 0.13 dB at slow_hot.
   * - D4
     - Q4's base drop followed its current gain, so the sink fell into
       triode at slow_hot (0.10 V with the tone).
     - serious
     - An NMOS copy of the sink reference draws 100 uA through the 1 kohm
       feed, and the base resistor is cut from 10 to 1 kohm.
     - The headroom bench records the sink's lowest Vds and Q4's lowest
       Vcb at every corner (section 6).
   * - D5
     - c1, n1 and the MIM bottom plates carried no parasitic estimate.
       With them, S21 at slow_hot fell to 10.4 dB.
     - serious
     - Estimated loads on in (63 fF), c1 (15 fF), n1 (30 fF), n2 and n3
       (16 fF) and RFOUT (32 fF), and T1 retuned against them from a
       prototype of LS0 = 5 nH, LD1 = LD2 = 16 nH, R1 = 700 and
       R2 = 525 ohm. The estimates left the cells once the core was drawn.
     - Section 7: 12.63 dB at slow_hot with the estimates, 12.17 dB on the
       extraction, against the aim of 12 dB.
   * - D6
     - Two of the crossings missed rows (D1 and D3).
     - minor
     - Slow HBTs against fast passives, cold and hot, are corners of
       ``signoff/alfspan.toml``. The other four crossings run by
       ``make crossings`` (section 5).
     - Every row at both added corners in every signoff run.

5. Crossings
============

Every bench was run once on the extracted core at the six crossings by
``make crossings`` (MOS process with the HBTs, 1.5 V where the crossing
names no supply), on the core before the sub-band switch was drawn. No
binding row missed. The table gives the worst figure of each row. The
crossings of the core with the switch drawn, the sub-band rows among them,
are given in section 4.3 of the datasheet, and no binding or sub-band row
missed there either.

.. list-table::
   :header-rows: 1
   :widths: 22 9 9 9 9 9 9 9 9 9

   * - Crossing
     - S21 HG (dB)
     - S21 LP (dB)
     - S11 (dB)
     - NF (dB)
     - Compr. (dB)
     - Settle (%)
     - Vce max (V)
     - Proto (dB)
     - K min
   * - fast, 85 C, 1.425 V
     - 14.52
     - 12.14
     - -13.07
     - 5.72
     - 0.52
     - 0.00
     - 1.435
     - 0.41
     - 44
   * - slow, -20 C, 1.575 V
     - 15.93
     - 14.25
     - -11.08
     - 4.37
     - 0.51
     - 0.04
     - 1.438
     - 0.39
     - 44
   * - slow HBTs, fast passives, -20 C
     - 14.49
     - 12.44
     - -11.72
     - 4.93
     - 0.73
     - 0.00
     - 1.505
     - 0.37
     - 38
   * - slow HBTs, fast passives, 85 C
     - 12.39
     - 10.28
     - -13.05
     - 6.36
     - 0.42
     - 0.00
     - 1.421
     - 0.37
     - 66
   * - fast HBTs, slow passives, -20 C
     - 18.06
     - 16.21
     - -10.38
     - 3.79
     - 0.72
     - 0.39
     - 1.453
     - 0.43
     - 25
   * - fast HBTs, slow passives, 85 C
     - 14.62
     - 12.66
     - -13.06
     - 5.16
     - 0.40
     - 0.19
     - 1.376
     - 0.42
     - 38

The lowest DC Vcb at 1.425 V is that of a diode-connected reference
(0.6 to 4 mV) at every crossing and corner.

6. Records
==========

The stopper sweep of R5 was run on the schematic with the estimated loads
at fast_cold, before the core was drawn. K does not depend on the stopper
in this range, and its minimum sits near 1.3 GHz, far below Q4's resonance.
On the extraction K falls to 22 at fast_cold, still at 1.3 GHz.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Stopper
     - K, high-gain
     - at
     - K, low-power
     - at
   * - 21 ohm (-30 %)
     - 64.6
     - 1.4 GHz
     - 48.7
     - 1.3 GHz
   * - 30 ohm
     - 64.6
     - 1.4 GHz
     - 48.7
     - 1.3 GHz
   * - 39 ohm (+30 %)
     - 64.7
     - 1.4 GHz
     - 48.7
     - 1.3 GHz

For D4 the headroom bench gives, on the extraction at 1.425 V in high-gain
mode with the -22 dBm tone, the figures below. Q4's DC Vcb is 120 to
202 mV, and the gain devices' lowest DC Vcb is that of Q3.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner
     - Sink Vds, lowest (V)
     - Q4 Vcb, lowest (V)
     - Q3 DC Vcb (V)
   * - tt
     - 0.219
     - -0.049
     - 0.051
   * - slow_cold
     - 0.156
     - -0.039
     - 0.036
   * - slow_hot
     - 0.244
     - 0.050
     - 0.010
   * - fast_cold
     - 0.178
     - -0.122
     - 0.088
   * - fast_hot
     - 0.304
     - -0.056
     - 0.078
   * - slow HBTs, fast passives, -20 C
     - 0.192
     - -0.058
     - 0.073
   * - slow HBTs, fast passives, 85 C
     - 0.280
     - 0.023
     - 0.057

At slow_hot, the case of D4, the sink keeps 0.244 V. At the cold corners
Q4's higher Vbe pulls its emitter down, so the sink dips to 0.16 V on the
tone's negative peaks, and Q4's collector-base junction sees up to 0.12 V
of forward bias for part of each cycle. The compression row covers the
effect on the signal. Q3 keeps only 10 mV of DC Vcb at slow_hot, which the
vcb_low_supply row holds at every run.

7. Estimates against the extraction
===================================

Before the sub-band switch was drawn, the core measured 374 by 282 um
(105,468 um2), and pex gave 2,708 fF of wiring capacitance
(``alfspan_core.wiring_fF`` of ``signoff run signoff/alfspan_core.toml``).
DRC reported no violation and LVS matched 67 devices and 16 ports. The
comparison below is of that build. The table sets the final design's schematic with
the estimated loads of D5 (a scratch copy with the estimates put back,
each bench run by ``signoff sim --schematic``) beside the extracted core of
``signoff run signoff/alfspan.toml``, at typical and at the worst corner of
the extracted run.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Row
     - tt, estimates
     - tt, extracted
     - Worst corner
     - Worst, estimates
     - Worst, extracted
   * - S21, high-gain (dB)
     - 15.67
     - 15.42
     - slow_hot
     - 12.63
     - 12.17
   * - S21, low-power (dB)
     - 13.60
     - 13.42
     - slow HBTs, 85 C
     - 10.55
     - 10.28
   * - S11 (dB)
     - -12.55
     - -12.43
     - fast_cold
     - -11.14
     - -11.06
   * - Noise figure (dB)
     - 4.89
     - 4.92
     - slow HBTs, 85 C
     - 6.32
     - 6.36
   * - Compression (dB)
     - 0.49
     - 0.53
     - fast_cold
     - 0.79
     - 0.90
   * - Settling error (%)
     - 0.008
     - 0.006
     - slow_cold
     - 0.032
     - 0.049
   * - DC power (mW)
     - 32.24
     - 32.26
     - tt
     - 32.24
     - 32.26
   * - Prototype error (dB)
     - 0.42
     - 0.40
     - fast_hot
     - 0.44
     - 0.42
   * - Vce, highest (V)
     - 1.431
     - 1.438
     - fast_cold
     - 1.519
     - 1.527
   * - Rollett K, lowest
     - 89
     - 42
     - fast_cold
     - 57
     - 22
   * - Tone gain (dB)
     - 16.44
     - 16.45
     - slow_hot
     - 13.49
     - 13.41

The estimates were close for gain, match and noise, within 0.5 dB. They
missed the feedback that the drawn wiring adds between output and input,
which halves K, and about 0.1 dB of compression at fast_cold.

8. Findings on the sub-band mode
================================

The plan of the sub-band mode (a cap_cmim C_SB switched across L_IN by the
pin SB) was reviewed before design work by reading and hand calculation.
The figures in the table come from ``signoff run signoff/alfspan.toml
--release`` on the extracted core with the switch drawn, unless a finding
names another run. x.h is the slow-HBT crossing at 85 C.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A switch sized for 4 ohm (about 880 um) leaves 0.24 to 0.28 pF of off
       capacitance in series with C_SB on the input node with SB low, which
       takes S11 at 10 GHz to about -5 to -7.5 dB and the noise figure at
       slow_hot to about 6.7 dB.
     - serious
     - The switch is sized for its off capacitance: 100 um at 0.45 um, about
       30 ohm on at typical and 45 ohm at slow_hot. C_SB's bottom plate and
       the drain wiring sit on the switch side.
     - The locked rows at every corner with the switch drawn and off. The
       worst S11 is -10.14 dB (fast_cold, -11.06 before), S21 in high-gain
       mode 12.01 dB (slow_hot, 12.17 before) and the noise figure 6.40 dB
       (slow_hot, 6.13 before). pex gives the switch node 17.8 fF of wiring
       and the input node 96.2 fF (68.8 fF to ground, 93.1 fF before). An ac
       run of the switch's extracted devices and wiring, outside the
       project, leaves 40.5 to 44.2 fF in series on the input node (fast_cold
       to slow_hot), against the 0.1 pF budget.
   * - B2
     - The full band leaves 0.14 dB of noise margin at x.h, and a 0.8 pF
       C_SB behind the switch takes the sub-band figure to about 6.7 dB.
     - serious
     - C_SB was chosen at x.h and slow_hot first: 0.22 pF, the largest that
       kept both noise rows below 6.45 dB in a sweep of seven sizes (design
       notes 1.24).
     - noise_figure_subband at every corner, with each device's share at
       2 and 3 GHz printed by the noise bench. Worst 6.44 dB at x.h, at
       2 GHz. There Q1 carries 39 % of the added noise and R3a 23 %, and
       the switch with C_SB and its hold resistor 0.5 % (1.1 % at 3 GHz).
   * - B3
     - A switch node biased at VCC dumps 1.17 pC into Q1's emitter on an SB
       edge and recharges with about 90 ns.
     - minor
     - The switch node is held at ground by 20 kohm of rppd, and the gate is
       fed through 10 kohm.
     - The own row subband_settling (bench sbstep) at every corner: Q1's
       current moves by 1.5 to 3.1 % on the SB rising edge and 0.4 to
       0.95 % on the falling one, and is within 0.0003 % of its final value
       200 ns after either edge.
   * - B4
     - A new port breaks every bench, the tone measurement is fixed at
       6 GHz, the model's fit would see the 2.5 GHz check point, and an
       undriven SB floats the gate.
     - minor
     - Every bench drives SB low through 1 kohm unless it measures the
       sub-band. The tone measurement takes its frequency from the deck's
       source, the model's sub-band fit leaves out 2.25 to 2.75 GHz, and a
       100 kohm rppd pulls SB low inside the core.
     - The unit tests of the tone measurement at 2.5 and 6 GHz, those of
       the model's fit window, and the own row model_s21_subband at every
       corner.
   * - B5
     - One pole on a node of about 30 ohm filters little: about 2 dB at
       6 GHz at typical and 3 dB at 10 GHz at fast_cold.
     - minor
     - The attenuation is printed at every corner and stated as it is. No
       second switched element was added.
     - The sparam bench's attenuation at 4, 6 and 10 GHz at every corner
       and the stretch row attenuation_stretch at typical, missed at
       2.64 dB against 6 dB. At the fast corners the full band rises with
       frequency, and S21 at 10 GHz with SB stands above the sub-band's
       lowest (-1.06 dB at fast_cold).

The review did not check Q1's stability with C_SB on its emitter (the
sub-band stability rows hold, K at least 22.3 and delta at most 0.938),
sub-band S11 at the wcs capacitor corners (-11.69 dB at slow_cold), the
2.5 GHz compression row at the corners (0.62 dB at the most, slow_cold),
the drawn switch's DRC and LVS (clean in ``signoff run
signoff/alfspan_core.toml``), and the CI time of the added runs.

9. Findings on the coil plan
============================

A first plan to re-centre the amplifier at once on coils of at most about
2.5 nH was reviewed by reading and hand calculation, with the report of an
EM trial of the kit's coil PCells. The plan now draws every coil at the
design's present values and solves it first, and leaves the re-centring to
a later step with a review of its own. The coil figures come from ``make
em`` (2026-12-24) and the fit from ``make coil-models``; the amplifier
figures come from ``signoff run signoff/alfspan_em.toml`` (the EM
configuration) and ``make coil-swap`` at typical, on the extracted core.
The bounds that follow for re-centring are in the design notes, chapter 2.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The kit's centre-tapped inductor3 couples its halves with the wrong
       sign: current into both outer ends towards the tap cancels, so the
       drawn pair is T1 coupled series-aiding, which fails the network
       against its prototype by 9 to 13 dB.
     - serious
     - Every pair is a two-winding transformer of the project's own
       drawing (``layout/coils.py``, TopMetal2 over TopMetal1), wound so
       that both windings run the same way from their pins to the joint.
       The model generator refuses a pair whose T-equivalent tap inductance
       is negative.
     - The EM solves give k = +0.82 for T1 (1.2 GHz, +0.84 at 2 GHz) and
       +0.49 for T2 and T3. The first T1 solve read -0.82 and the fit
       refused it, which showed a port drawn the wrong way round (design
       notes, 1.33). The unit test of the fit refuses a pair of the wrong
       sign. prototype_match runs in the EM configuration at every corner
       and misses there (11.43 dB at the worst) because of T1's
       self-resonance, not its sign.
   * - E2
     - S11 cannot meet -8 dB with L_IN of 2 to 3 nH: the match needs
       omega L_IN of at least 104 ohm at 4.5 GHz, so at least 3.7 nH
       (4.8 nH for -10 dB).
     - serious
     - L_IN is not bounded by its self-resonance, since its own capacitance
       joins the input tank; it stays at 12 nH here and is re-centred
       later with its own capacitance counted.
     - The S11 rows in both configurations. In the EM configuration the
       drawn 12 nH L_IN (185 fF of its own, self-resonance 3.37 GHz) gives
       S11 of -3.15 dB at the worst corner, and -3.47 dB at typical with
       L_IN alone drawn; these rows stand in the list of open items.
   * - E3
     - Lower loads lose the noise row at the hot slow-HBT corner, which has
       0.13 dB of margin: by hand 7.0 to 7.8 dB with loads of 160 to
       200 ohm.
     - serious
     - No load moves in this step. The re-centring budgets every noise term
       at that corner with the binding configuration's Q of 10 first.
     - The noise rows at every corner in both configurations. With T1
       drawn alone the noise figure at typical rises from 4.92 to
       10.74 dB as S21 falls by 10 dB, which shows the later stages'
       share the finding names.
   * - E4
     - Q1's bias follows L_IN's DC resistance: QR1's 452 ohm copies the
       lumped coil's 45.2 ohm, and a drawn coil has far less.
     - serious
     - Each fitted model is pinned to its coil's DC resistance from the
       layout (7.84 ohm for L_IN). The bias and sparam benches read Q1's
       current from its collector, not from the drop across the lumped
       coil (design notes, 1.34).
     - q1_bias_blocked at every corner in the EM configuration: 1.29 to
       1.74 mA against 0.72 to 0.88 mA, 1.59 mA at typical with L_IN alone
       drawn; in the list of open items.
   * - E5
     - Lumped coils at their low-frequency values leave out their own
       capacitance, so a design tuned in one configuration fails or
       over-peaks in the other.
     - serious
     - Nothing is re-tuned in this step; the EM configuration records the
       shift, and the re-centring gives both configurations each coil's
       own capacitance.
     - The EM configuration's rows at every corner beside the binding ones
       (datasheet, section 10) and the one-coil-at-a-time table at
       typical.

Not checked here: the T2 and T3 sizes that a re-centred design needs, the
pads' EM view, and the solver's conductor loss against a measured coil
(surface conductors read Q high, by the solver's authors' account).
