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

1.7 Gain stages clip at fast_cold
---------------------------------

After the prototype change of 1.4 the tone gain deviation reached 1.28 dB at
fast_cold against the 1 dB limit (0.68 dB at typical). The base swing of Q2
and Q3 is 160 mV, while the emitter drop is only 118 mV there, because rsil
falls to 0.735 times its value, so both stages cut off on the negative peaks.
The references of Q2 and Q3 now have rppd emitter resistors, so the stages'
emitter drop no longer follows rsil (see 1.10 for their values).

1.8 Floating input pad
----------------------

With RFIN blocked at DC by the source as well as by the core's own coupling
capacitor, the pad had no DC path, and the bias bench's operating point
converged only through ngspice's transient fallback. A 20 kohm rppd from RFIN
to ground now holds the pad. It loads the 50 ohm port by 0.25 %.

1.9 Merged resistor with a larger R3a
-------------------------------------

The retune tried for the noise figure (R3a of 400 ohm, T1 from LS0 = 7.5 nH,
LD1 = LD2 = 12 nH, R1 = 1200 and R2 = 600 ohm) broke the prototype match:
2.4 dB at typical and 3.2 dB at slow_hot on the network bench. Merging R1 and
R2 is exact only where both are small against the reactance of the three
coils, which no longer held at 2 to 4 GHz. A sweep of LS0, LD and the R1 to
R2 ratio showed the error falling with smaller LS0, larger LD and smaller
R3, and never below 0.6 dB with R3a at 400 ohm. T1 now comes from
LS0 = 5 nH, LD1 = LD2 = 16 nH, R1 = 700 and R2 = 525 ohm (R3a of 300 ohm),
which keeps the error at 0.45 dB or less at every corner. The noise figure
lost to the smaller R3a was recovered with Q4's base stopper (100 to 30 ohm)
and Q2 at Nx=8.

1.10 Cold headroom of the gain stages
-------------------------------------

With both references at 620 ohm of rppd the compression row held at
fast_cold (0.76 dB), but Q3's DC Vcb at 1.425 V fell to -70 mV at slow_cold
and to -113 mV with fast HBTs and slow passives at -20 C. The emitter drop
no longer shrinks in the cold as an rsil drop did, while Vbe grows by about
80 mV. The LP bridge also dropped 66 mV at slow_cold, because a 1000 um
thick-oxide PMOS has about 11 ohm there. The fix has three parts: the
bridges are 2000 um wide, R3 of the second network is cut to 47 ohm and that
of the third raised to 68 ohm (T2 and T3 prototypes with R1 = R2 = 95 and
137 ohm), so that Q3 needs less input swing, and the references are set
apart, 600 ohm for Q2, whose clipping sets the compression figure, and
455 ohm for Q3. On the schematic with estimated loads every gain device
kept 14 mV or more at 1.425 V and the compression was 0.92 dB at
fast_cold. The extraction took that margin away (1.14).

1.11 Headroom bench folded negative values
------------------------------------------

The headroom bench collected each mode's Vcb and Vce values in a word list
and read them back with ``compose ... values``. ngspice parses ``0.2 -0.03``
in such a list as the single value 0.17, so a negative Vcb was added to its
neighbour and the bench reported the diode-connected references' few
millivolts while Q3 sat at -70 mV. The values now stay in vectors, and the
worst of each mode is taken with ``vecmin`` and ``vecmax``. A copy of the
first build's cells run through the corrected bench at the five corners of
the limits gave no negative value.

1.12 Settle window met the slow LP edge
---------------------------------------

With the wider LP bridges the pin's edge slowed to about 5 ns behind its
1 kohm source, while the settle measurement ended the low-power final-value
window 1 ns before the half-swing crossing. Q3's emitter already moved in
that window at fast_hot, and the error read 2.7 % where the waveform showed
0.01 %. The window now ends 1 ns before the pin leaves the last 10 % of its
high level, and a test with an RC-shaped pin edge holds the measurement to
its known answer.

1.13 Inner probes on the extracted core
---------------------------------------

The first run on the extracted core lost the headroom, settle and network
figures with "no such vector", because the extraction is flat and names a
leaf's inner net by joining the path with underscores (``xg2_e``), while the
benches probed ``xdut.xcore.xg2.e``. The bases and emitters that the benches
read (and the references' base and emitter nodes) are now ports of their
leaves and nets of alfspan_core itself (``b2``, ``e2`` and so on), so one
name serves the schematic and the extraction.

1.14 Compression on the extracted core
--------------------------------------

The first signoff run on the extraction missed the compression row at
fast_cold with 1.05 dB (0.92 dB on the schematic with estimates). A probe of
the node gains showed Q3 clipping: its emitter swung 180 mV against a DC
drop of 154 mV. A larger drop for Q3 alone cost the same amount of cold
headroom at 1.425 V, where its Vcb was 27 mV. Because the swing is largest
at the high supply, QR3 now takes more than half of its current from the supply
through two rppd resistors, one switched with the LP half. On an edited copy
of the extracted netlist, 2 kohm in each branch with a 186 ohm emitter
resistor gave 0.90 dB at fast_cold with 25 mV of Vcb at slow_cold, where a
fixed reference giving the same Vcb reached 1.01 dB.

That first version left Q3 at 0.59 to 0.61 of its high-gain current in
low-power mode instead of one half, for two reasons: the resistor in the
unswitched branch carries more once vr3 falls, and QR3 at Nx=1 ran at twice
Q3's current density, so a Vbe offset of about 19 mV sat in both modes'
emitter drop. Its LP resistor, sized for exactly half, also pulled the
collector 48 mV below the base at slow_cold. QR3 is now Nx=2, the switched
branch is 970 ohm against 2 kohm, the emitter resistor is 164 ohm and Q3's
LP resistor is cut from 103 to 60 ohm. The edited netlist gave a current
ratio of 0.48 to 0.51 at tt and fast_cold, 0.90 dB of compression at
fast_cold, and Q3's Vcb at 36 mV at slow_cold and 10 mV at slow_hot. The
signoff run on the redrawn core gives the same figures, and a ratio of 0.48
to 0.57 over all its corners, the highest at slow_hot, where the supply
branch carries the most.

1.15 Wide-metal spacing in the kit's deck
-----------------------------------------

The drawn test cases of the layout-rule measurement were also run through
the kit's KLayout deck with its own runner, flat and deep. The deck reported
none of the Metal1 to Metal5 wide-line spacing faults planted there (0.20 um
and 0.5 um gaps beside wide lines), and its LU.b check flagged only N+ that
no grown tie reaches at all, so a point 20.2 um from a tie passed. The
project's own measurement in ``layout/rules.py`` reports both figures for
the drawn core on every build, and fails the build where one breaks its
rule. The kit's deck still runs in signoff as the DRC sign-off.

1.16 One ngspice crash under load
---------------------------------

One sparam run at the cold slow-HBT crossing ended with ngspice exit code
-11 after it had written all four result files, while seven simulations ran
at once. The same run repeated 24 times, four at a time, finished every
time. No cause was found, and a crash in CI fails the run rather than
passing it.

1.17 One time constant could not follow Q3
------------------------------------------

The model's mode change was first fitted as a delay and one time constant
per edge, from the departure of each gain stage's current between 80% and
20%. On the extracted core at tt, Q3's current falls past its low-power value
within 8 ns of LP rising, to -0.80 of the step, and comes back through +0.37
before it settles, so the fit stopped with "the departure does not decay".
The fit now uses the mean departure of Q2 and Q3 and a sum of eleven fixed
time constants from 0.5 to 500 ns, with weights from a ridge least-squares
fit that add up to 1. Its rms error is 0.002 to 0.030 of the step over the
corners of ``signoff run signoff/alfspan.toml``.

1.18 The model's lock-in leaked
-------------------------------

The first measurement of the model's 6 GHz amplitude correlated each 1 ns
block with the tone. A block takes 119, 120 or 121 samples depending on
rounding at its edges, so the correlation leaked about 1% and a known
first-order record settled 6.6 ns late in the unit test. A least-squares
sine fit over each block replaced it, and the test lands within 1.5 ns.

1.19 Noise read as drift
------------------------

The settling measurement first refused a phase whose last 50 ns held any 1 ns
block more than 1% from their mean. The model's own noise gives each block
about 0.5% of scatter, so a settled phase was refused. The check now compares
the means of the two halves of that span.

1.20 A five-fold slip was caught at one corner only
---------------------------------------------------

The model's planted fault was first the gain stages' base feed drawn in rhigh
at the rppd's 1 um width, about five times the 10 kohm. The model's settling
was then 201.6 ns at tt and 180.7 ns at slow_hot, against 200 ns, so the fault
hung on 2 ns. The planted slip is now rhigh at 0.5 um, about ten times the
feed, which gives 321 ns at tt and 272.5 ns at slow_hot (``signoff sim`` of the
model bench on the extracted core of a patched copy).

1.21 Icarus and signoff quirks met by the model and the IIP3 bench
------------------------------------------------------------------

Icarus Verilog 13 crashed when a task's output argument was an array element
indexed by an automatic loop variable, and refused to override a string
parameter with a localparam. The model's file readers are functions, and its
testbench passes the parameter file's path as a literal. ``signoff sim --at``
read a ``.param`` value of the IIP3 deck only up to its first space, and
refused ``pin_dbm`` as unused while the expression that used it held spaces.
The expression is written without spaces.

1.22 The model bench lost its noise runs
----------------------------------------

The first model deck saved only the five nodes that the fit reads, and
ngspice then ran .noise with no data ("no data saved for Noise analysis").
Its spectrum plot was also fetched by name (``noise1``), which the other
analyses' numbering moved. The noise runs of both modes now come first, with
every node saved, the spectrum is fetched as the plot before the integrated
one (``setplot previous``), and the save list follows them.

1.23 The model passed DC
------------------------

The band fit first held DC to zero with a weight of 0.1, and the fitted taps
passed 0.36 to 1.25 of a DC input in low-power mode and about -0.4 in
high-gain mode over the corners of ``signoff run signoff/alfspan.toml`` (the
extracted core), where the amplifier passes none. A weight of 3 holds every
corner within 0.003, and the largest fit error from 2 to 10 GHz rose from
0.022 to 0.043 dB.
