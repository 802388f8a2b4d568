=====================
alfspan design notes
=====================

1. Failures and fixes
=====================

Each note gives what failed, why, and what was changed. Figures are from the
schematic, made by ``signoff sim`` on the bench named, unless stated.

1.1 Coil resistance would not evaluate
--------------------------------------

The coil subcircuits computed their series resistance as 2 pi f L / Q, and
ngspice stopped with "Undefined parameter [pi]" inside the netlist that
signoff assembles. The constant 2 pi 6 GHz / 10 is now typed as 3.7699e9.

1.2 Lossless input coil moved Q1's bias
---------------------------------------

The network bench first made every coil lossless, L_IN included. Q1's bias
depends on L_IN's 45 ohm, which QR1 copies, so Q1 rose to 2.1 mA and its
collector fell to 0.55 V. The comparison then measured a saturated stage.
The ``lossless`` parameter of ``alfspan`` now acts on T1 to T3 only, and L_IN
keeps its loss.

1.3 Prototype returned to the supply pin
----------------------------------------

In the network bench the prototype's R1 and R2 first returned to the core's
VCC, where the bond wire and the later stages' currents share the node, while
R3a returns to its own decapped node behind R_D1. The two copies differed by
1 dB at 2 GHz. The prototype now returns through the same R_D1 and decap as
R3a.

1.4 Merged resistor missed the prototype at fast_cold
-----------------------------------------------------

The conversion is exact for the inductors when LD1 equals LD2. A copy of the
network deck with the pi replaced by its star form, run by hand in ngspice at
typical, agreed with the coupled pair within 0.001 dB. Merging R1 and R2 into
R3 is not exact. With LS0 = 4 nH, LD1 = LD2 = 6 nH and R1 = R2 = 500 ohm the
network bench gave 0.52 dB at typical and 0.67 dB at fast_cold, and with
LS0 = 5 nH and LD = 4 nH it gave 0.86 dB at fast_cold. Unequal resistors with
larger shunt coils keep the merged network closer. The prototype is now
LS0 = 5 nH, LD1 = LD2 = 8 nH, R1 = 750 ohm and R2 = 375 ohm, which gives
0.30 dB at typical and 0.48 dB at fast_cold, and lifts S21 at slow_hot from
11.8 to 13.3 dB.

1.5 Differential probes in the headroom bench
---------------------------------------------

ngspice's ``meas`` in a control block does not accept ``v(a,b)``, and the
first headroom run reported every measure as missing. Each junction voltage
is now a ``let`` vector, measured by name.

1.6 Noise source names with spaces
----------------------------------

The OSDI resistor model behind rsil and rppd names its noise sources with
spaces (``nr1_body thermal noise``), so the wrdata header had more fields
than its rows. The noise reader joins such fields back into one name before
reading. Each device's total is counted once, because ngspice writes it
beside its sources.

1.7 Gain stages clip at fast_cold (open)
----------------------------------------

After the prototype change of 1.4 the tone gain deviation reached 1.28 dB at
fast_cold against the 1 dB limit (0.68 dB at typical). The base swing of Q2
and Q3 is 160 mV, while the emitter drop is only 118 mV there, because rsil
falls to 0.735 times its value, so both stages cut off on the negative peaks.
A larger emitter drop costs collector headroom at slow_hot, where Q3 has
69 mV of Vcb left. This is not fixed yet and stands in ``signoff/pending``.

1.8 Floating input pad
----------------------

With RFIN blocked at DC by the source as well as by the core's own coupling
capacitor, the pad had no DC path, and the bias bench's operating point
converged only through ngspice's transient fallback. A 20 kohm rppd from RFIN
to ground now holds the pad. It loads the 50 ohm port by 0.25 %.
