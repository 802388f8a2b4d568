* ==============================================================================
* lna_input.spice : common-base input stage with its load
* ==============================================================================

.subckt lna_input rfin in c1 x1 vr1 vcc vss b1

* input coupling
XCIN1  rfin in   cap_cmim w=57u l=57u             ; 2 x 4.9 pF, Q1's bias must not depend on the source's DC path
XCIN2  rfin in   cap_cmim w=57u l=57u
XRBL   rfin vss  vss  rppd w=0.5u l=38.6u         ; 20 kohm holds the pad at ground behind an AC-coupled source

* common-base device
XQ1    c1   b1   in   vss  npn13G2 Nx=10          ; 0.8 mA, re near 32 ohm for the 50 ohm match

* base bias and decap
XRB1   vr1  b1   vss  rppd w=1u l=7.47u           ; 2 kohm, mirror copy at 1/10 of QR1's 20 kohm
XCB1   b1   vss  cap_cmim w=57u l=57u             ; base must stay grounded up to 30 GHz
XCB2   b1   vss  cap_cmim w=57u l=57u

* load
XR3A   x1   d1   vss  rsil w=1u l=41.56u          ; 300 ohm, R1||R2 of the first prototype
XRD1   d1   vcc  vss  rppd w=10u l=1.3u           ; 41 ohm, keeps Q1's Vce below 1.5 V at the high supply
XCD1   d1   vss  cap_cmim w=57u l=57u

.ends lna_input
