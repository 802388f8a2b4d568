=========================
alfspan design review
=========================

1. Scope
========

The plan of alfspan was reviewed before design work by reviewers who had only
the requirements and the plan. Each finding below gives the failing case, its
severity, the fix (or the reason there is none yet) and the test or run that
covers it. Figures quoted here are from the schematic (estimated wire loads,
lumped coils), from ``signoff run signoff/alfspan.toml`` unless another run is
named. No layout has been extracted yet.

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
       ``alfspan.transformer`` also returns the T-equivalent.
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
     - DRC of the drawn core, once it exists.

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
     - Not built yet. The core is not drawn, and the item stands in
       ``signoff/pending``.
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
