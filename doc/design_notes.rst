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

1.24 The switch's off capacitance cost noise at 10 GHz
------------------------------------------------------

The sub-band switch was first simulated at the sizes of the plan's budget,
C_SB of 0.49 to 1.35 pF with 240 um of switch. With SB low its off
capacitance in series with C_SB stayed on the input node. At the hot
slow-HBT corner the full band's highest noise figure rose from 6.36 dB to
6.56 and 6.63 dB (at 10 GHz with 1.35 pF, where it had been 6.05 dB), and
S11 at fast_cold rose from -11.06 to -9.6 dB. The noise with SB high
was set at 2 GHz by the full band's own 6.36 dB at the hot slow-HBT corner.
L_IN was no lever: with QR1 rescaled to keep Q1's current, 9 and 10 nH left
the 10 GHz figure within 0.02 dB and raised the one at 2 GHz, and 14 nH did
the reverse. One input-coupling unit instead of two took 31 fF of bottom
plate off the input node and 0.13 dB off the 10 GHz figure, but raised
delta at fast_cold to 0.976 and the sub-band noise to 6.53 dB.

The sizes were then swept with the switch as a schematic beside the
extracted core (``signoff sim`` run folders of the sparam and noise benches,
edited and rerun outside signoff), and C_SB and the switch were chosen at
the two hot corners first. The table gives the full-band noise figure at
slow_hot and the sub-band one at the hot slow-HBT corner, the worst of each.
The first two sizes were run at tt, fast_cold and the hot slow-HBT corner
alone, so their full-band figure is the one at that corner (x.h), and the
last was not run at tt.

========== ========= ============== ============== ======================
C_SB (pF)  W (um)    Full band (dB) Sub-band (dB)  Attenuation, tt 10 GHz
========== ========= ============== ============== ======================
0.80       240       6.60 (x.h)     7.41           5.7
0.49       240       6.56 (x.h)     6.61           4.2
0.34       160       6.51           6.50           3.4
0.30       200       6.54           6.45           3.0
0.22       100       6.39           6.44           2.6
0.19       120       6.41           6.41           2.4
0.19       80        6.35           6.43           --
========== ========= ============== ============== ======================

0.22 pF (a 12 um cap_cmim) with 100 um of switch was drawn. A larger switch
lowers the sub-band noise only by less than its off capacitance adds to the
full band's. The sub-band's attenuation is small as a result.

1.25 The model bench lost its switch while the core was redrawn
---------------------------------------------------------------

While the switch sat at the amplifier level, beside the drawn core, the
model bench failed: it replaces the core's include with the extracted
netlist, which held no ``lna_subband``. Once the switch was drawn inside
the core, the extraction carries it and the bench runs as before.

1.26 ngspice control loops over modes
-------------------------------------

The sparam deck's first loop over the four modes compared strings in
``if $mode eq lp``, which ngspice never took, and a counter made by ``let``
was lost at each ``reset`` because it lived in the previous plot. The deck
now loops over the numbers of LP and SB with two ``foreach`` and builds the
mode's name from them.

1.27 One name for each ``--at``
-------------------------------

``signoff sim --at tone_ghz=2.5,sb_on=1`` was read as a sweep of tone_ghz
over 2.5 and "sb_on=1", and its second run failed. Each parameter takes an
``--at`` of its own.

1.28 Q1's probe on the extraction
---------------------------------

The SB-edge bench first probed Q1 as ``@q.xdut.xcore.xin.xq1.qnpn13g2[ic]``,
the schematic's path, and ngspice found no such vector. The extraction is
flat, so the device is ``xin_xq1``, and the bench now probes
``@q.xdut.xcore.xin_xq1.qnpn13g2[ic]``. The bench runs on the extraction
alone.

1.29 C_SB at RFIN was no fault
------------------------------

The first candidate for the sub-band's planted fault tied C_SB to RFIN,
ahead of the 9.8 pF input coupling. With 0.22 pF this moved no figure: the
coupling is 6.5 ohm at 2.5 GHz, and every sub-band row held at every corner
in the scratch sweep of 1.24 (S11 -10.98 dB at fast_cold, noise 6.40 dB at
the hot slow-HBT corner). A C_SB drawn as the gain stages' 36.5 um unit
fails the sub-band noise row at every corner in the same sweep, but does
not fit where C_SB is drawn. The planted fault takes the switch's drain to
C_SB's top plate instead, which shunts the input node when SB is high and
fails the sub-band S11 row at every corner (section 8 of the datasheet).

1.30 Two drawings of the core at once
-------------------------------------

``make iip3`` and ``make crossings`` were started together, and both drew
the core. The kit's PCell code writes and removes one fixed file in /tmp, so
one drawing stopped with "No such file or directory:
'/tmp/via_stack_code_pre.py'". The targets that draw the core are run one
at a time, as the README says.

1.31 Two drawings of the core at once, again
--------------------------------------------

The CI run of the sub-band mode ended SIGNOFF FAIL: the base-feed fault's
build stopped in ``make layout``. The sub-band fault also draws the core,
and sign-off builds its faults side by side, so the two drawings met the
clash of 1.30 in /tmp. Running one target at a time does not help inside
sign-off. The kit's PCell code names the file under ``tempfile.gettempdir()``,
so the layout script now sets its own temp directory before it loads the
kit's library and removes it on exit. Six drawings at once, three times
over, failed in 4 of 18 runs with the old script ("No such file or
directory: '/tmp/via_stack_code_pre.py'") and in none of 18 with the new.

1.32 EM ports that met no ground
--------------------------------

The first Palace solve of T2 (a trial at an 8 um mesh, 0.5 to 12 GHz) gave
an S matrix of unit diagonal and zero coupling: every port saw an open.
The ports ran from each lead end to the inner edge of the TopMetal1 frame,
which lay on half microns. gds2palace moves the edges of a polygon with a
hole to whole microns, so the frame's inner edge moved 0.5 um away and no
port shared a mesh node with it (the port faces shared 2 nodes with their
leads and none with the frame). A straight strip in a frame on whole
microns solved as the short it is (S11 -0.12 dB at 180 degrees). The frame
of each EM view is now drawn on whole microns and each port reaches it.

1.33 T1 solved with one port reversed
-------------------------------------

The first ``make em`` gave T1 a coupling of -0.82 (M = -7.3 nH at 1.2 GHz),
against +0.85 from the layout script's filament estimate, and
``make coil-models`` refused it as series-aiding ("M = -7.349e-09 H at low
frequency is not positive"). Both windings run clockwise from their pins to
the centre joint, so their flux adds. T1's c lead leaves the coil upwards,
the others downwards, and every port was drawn with direction y. A lumped
port's direction sets its polarity, so port 1 ran from its lead to the frame
and the others from the frame to their leads. The drawing now points every
port from the frame to its lead (-y above the coil). The T1 solve on record
was not run again: its S-parameters were corrected by negating the row and
column of port 1, which is the exact effect of the port's polarity, and
L, Q, self-resonance and DC resistance do not change. The corrected solve
gives k = +0.82 at 1.2 GHz, and the fit takes it.

1.34 Q1's current read through the lumped coil
----------------------------------------------

The bias and sparam benches took Q1's current as the input node's DC
voltage over the lumped L_IN's 45.2 ohm. With the drawn coil's 7.84 ohm in
its place this read 0.28 mA at typical, where Q1 carried 1.59 mA (12.5 mV
over 7.84 ohm). Both benches now average Q1's collector current from its
probe, as the sub-band step bench does. With the lumped coils this reads
0.798 mA at typical against 0.799 mA before (``signoff sim
signoff/alfspan.toml bias --corner tt``), and 0.753 mA at the hot
slow-HBT corner at the least.

1.35 The model bench kept the lumped coils
-----------------------------------------

In ``signoff/alfspan_em.toml`` the deck benches took the drawn coils' models,
because signoff puts each configuration's ``[[cell]]`` netlist in place of
the deck's ``.include cells/coils.spice``. The model bench is a command that
writes its own deck from ``benches/model.sp``, and it kept that include as it
stood, so its rows in the EM configuration ran on the lumped coils and gave
the binding figures. Each configuration now names its coils in ``[vars]
coils``, the bench passes them as ``meas.model --coils``, and a missing or
unnamed coil file fails the bench. ``em/swap.py`` writes one coil file a
place for it. With the drawn coils at typical (``signoff sim
signoff/alfspan_em.toml model --corner tt``, 2026-12-24) the transistors'
S21 at 6 GHz is 15.59 dB and the model meets its rows: 0.029 dB at 6 GHz,
0.065 dB at 2.5 GHz with SB, 62 ns of settling.

The whole EM run (``signoff run signoff/alfspan_em.toml``, 2026-12-24) then
gave 382.6 ns of model settling at slow_hot and 244.6 ns at the hot slow-HBT
corner, against 200 ns. The cause is the model's own noise, not its
settling: the band-average noise figure of 11.5 to 11.7 dB that the model
bench reads from the transistors' noise run at those corners (the noise
row's worst in-band figure there is 17.7 dB) sets the model's noise
density, which moves the 1 ns envelope blocks of the 6 GHz tone by 0.7 %
rms, and a single block 3.1 % off the final amplitude at 380 ns ends the
count. At slow_hot the fitted departure of the gain-stage currents is
below 0.3 % from 150 ns on, and the transistors' currents settle in 74 to
86 ns. The row stays in ``signoff/pending`` for the EM configuration; the
binding configuration's worst figure is 66 ns.

2. Buildable coils on this kit
==============================

The figures of this chapter come from ``make em`` (2026-12-24: Palace on 4
ranks, order 2, surface conductors, 0.1 to 30 GHz, each coil in a ground
frame), except the first two inductor2 rows, which come from an EM trial of
the kit's coil PCells made before this project's coils were drawn (0.5 to
20 GHz) and not run again here. A coil's own capacitance is
1 / (omega_r^2 L), with omega_r its self-resonance seen at one end with the
other grounded and L its value where it is flattest. The amplifier figures
come from the EM configuration (``signoff run signoff/alfspan_em.toml``)
and from the one-coil-at-a-time swap (``make coil-swap``), both on the
extracted core.

2.1 Inductance against self-resonance
-------------------------------------

===================== =========== ========== =========== =========== ========= ================
Coil                  Turns       Outer (um) L (nH)      SRF (GHz)   Own (fF)  Source
===================== =========== ========== =========== =========== ========= ================
inductor2             3           202        1.73 (1 G)  19.6        33 to 38  EM trial
inductor2             7           294        12.6 (1 G)  4.4         100 to 104 EM trial
inductor2, L_IN       7 (w 8.5)   274.9      12.05       3.37        185       ``make em``
stacked pair, T1      4.875 (w 5) 224.6      8.99/8.77   6.63/6.51   64/68     ``make em``
stacked pair, T2, T3  1 (w 8)     178        0.37/0.38   none        none      ``make em``
===================== =========== ========== =========== =========== ========= ================

For inductor2 the product of L and self-resonance stays between about 34
and 41 GHz nH over these three coils, because the PCell's crossovers put
neighbouring turns at large voltage differences, so its own capacitance
grows with its turns. The drawn 12 nH coil resonates lower than the trial's
12.6 nH one: it was solved in a ground frame, which adds 56 fF from each
end to ground at 0.1 GHz, and its turns sit 2.1 um apart. A coil that must
stay inductive with margin to 10 GHz (self-resonance at 15 GHz or above) is
at most about 2.3 to 2.7 nH as an inductor2.

The stacked transformer does better, about 59 GHz nH for each winding of
T1, because it has no crossover and its turns in one metal run at small
voltage differences. Its windings lie one above the other, so part of
their own capacitance lies between them; the solves do not split it. The same product puts a winding that resonates at
15 GHz near 3.9 nH. That is an estimate from one drawn pair, not a solve.
T2 and T3's single turns stay inductive to 30 GHz, with Q of 5.0 at 2 GHz,
11.8 at 6 and 15.6 at 10 (primary). Their k of 0.49 matches the lumped
0.5.

2.2 What the drawn coils do to the amplifier
--------------------------------------------

At typical, with one coil at a time on its drawn model and the others
lumped (``make coil-swap``), T1 takes S21 from 15.30 to 5.20 dB in
high-gain mode: its windings turn capacitive at 6.5 GHz, inside the band,
so the first load loses its peaking. L_IN takes S11 from -10.94 to
-3.47 dB: its own 185 fF joins the input tank and moves it from 4.5 GHz to
near 3 GHz. T2 and T3 move S21 by half a dB or less. The rows that each
coil moves are in the datasheet, section 10.

2.3 What the bounds imply for re-centring
-----------------------------------------

- L_IN has a lower bound from S11. The match needs omega L_IN of at least
  about 104 ohm at 4.5 GHz, so L_IN is at least about 3.7 nH for -8 dB and
  4.8 nH for -10 dB, and it has no upper bound from its self-resonance,
  since its own capacitance belongs to the tank. By hand, a tank at 4.5 GHz
  needs 338 fF with 3.7 nH, 261 fF with 4.8 nH and 209 fF with 6 nH. The
  input node carries about 100 fF today (the lumped 12 nH tunes there), and
  an inductor2 of 5 to 6 nH would add about 80 to 90 fF of its own by the
  product above, so an L_IN near 6 nH fills the tank with no capacitor
  added. A smaller L_IN with a Q of 10 refers more of its loss to the input
  as noise at 2 GHz, which the noise budget must carry.
- The noise row at the hot slow-HBT corner has 0.13 dB of margin in the
  binding configuration (6.37 dB). Every dB of gain lost ahead of the later
  stages lands on it: with T1 drawn alone the noise figure at typical rises
  from 4.92 to 10.74 dB as S21 falls by 10 dB, and in the EM configuration
  the full-band noise figure misses at every corner. A first load re-centred
  on coils near 2.5 to 3.9 nH needs lower resistors to keep its bandwidth,
  and so less gain; the noise budget at that corner must be shown with the
  binding configuration's Q of 10 before the load moves.
- Q1's bias follows L_IN's DC resistance. QR1's 452 ohm copies ten times
  the lumped L_IN's 45.2 ohm; the drawn coil has 7.84 ohm, and Q1 runs at
  1.59 mA at typical with it alone (0.80 mA lumped), and at 1.29 to
  1.74 mA over the corners of the EM configuration. A re-centred input
  gives the lumped L_IN the drawn coil's DC resistance, with the rest of
  its Q = 10 loss in a frequency-dependent element, and sets QR1's resistor
  from that same figure (78.4 ohm for today's coil).
