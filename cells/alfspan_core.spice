* ==============================================================================
* alfspan_core.spice : drawn core of the LNA, without coils
* ==============================================================================

.subckt alfspan_core rfin in c1 x1 n1 c2 x2 n2 c3 x3 n3 out vcc vss iref lp

* signal path
XIN    rfin in   c1   x1   vr1  vcc  vss      lna_input
XG2    n1   c2   x2   vr2  vcc  vss  lp       lna_gain re_l=10.2u r3_l=14.5u  rlp_l=1.03u
XG3    n2   c3   x3   vr3  vcc  vss  lp       lna_gain re_l=10.2u r3_l=15.95u rlp_l=1.11u
XBUF   n3   out  vn   vcc  vss                lna_buffer

* bias
XBIAS  iref lp   vr1  vr2  vr3  vn   vcc  vss lna_bias

* supply decap, damped against the bond wire
XRDMP  vcc  vdmp vss  rsil w=10u l=8.7u           ; 7 ohm, near sqrt(1 nH / 20 pF)
XCS1   vdmp vss  cap_cmim w=57.7u l=57.7u
XCS2   vdmp vss  cap_cmim w=57.7u l=57.7u
XCS3   vdmp vss  cap_cmim w=57.7u l=57.7u
XCS4   vdmp vss  cap_cmim w=57.7u l=57.7u

.ends alfspan_core
