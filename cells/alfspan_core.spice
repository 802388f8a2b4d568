* ==============================================================================
* alfspan_core.spice : drawn core of the LNA, without coils
* ==============================================================================

* leaf blocks
.include lna_input.spice
.include lna_gain.spice
.include lna_buffer.spice
.include lna_bias.spice
.include lna_subband.spice

.subckt alfspan_core rfin in c1 x1 n1 c2 x2 n2 c3 x3 n3 out vcc vss iref lp sb

* signal path, with the bases and emitters named here so that benches probe
* them under the same name on the schematic and on the extraction
XIN    rfin in   c1   x1   vr1  vcc  vss  b1            lna_input
XG2    n1   c2   x2   vr2  vcc  vss  lp   b2   e2   lna_gain nx=8  re_l=10.2u r3_l=12.35u rlp_l=0.83u
XG3    n2   c3   x3   vr3  vcc  vss  lp   b3   e3   lna_gain nx=10 re_l=10.2u r3_l=18.38u rlp_l=0.655u
XBUF   n3   out  vn   vcc  vss  b4   e4            lna_buffer

* damper of T1's series resonance near 18 GHz
XRDC   c1   n1   vss  rppd w=1u l=13.27u          ; 3.5 kohm, no DC across it

* sub-band switch
XSB    in   sb   vss  lna_subband

* bias
XBIAS  iref lp   vr1  vr2  vr3  vn   vcc  vss
+      bq1  eq1  bq2  eq2  bq3  eq3                lna_bias

* supply decap, damped against the bond wire
XRDMP  vcc  vdmp vss  rsil w=10u l=8.7u           ; 7 ohm, near sqrt(1 nH / 20 pF)
XCS1   vdmp vss  cap_cmim w=57.7u l=57.7u
XCS2   vdmp vss  cap_cmim w=57.7u l=57.7u
XCS3   vdmp vss  cap_cmim w=57.7u l=57.7u
XCS4   vdmp vss  cap_cmim w=57.7u l=57.7u

.ends alfspan_core
