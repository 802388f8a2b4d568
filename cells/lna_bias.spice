* ==============================================================================
* lna_bias.spice : HBT mirror references and mode switches
* ==============================================================================

.subckt lna_bias iref lp vr1 vr2 vr3 vn vcc vss bq1 eq1 bq2 eq2 bq3 eq3

* PMOS splitter, 20 uA a 20 um finger
XMD    iref iref vcc  vcc  sg13_hv_pmos w=100u l=1u ng=5
+ as=22p ad=22p ps=122.2u pd=122.2u               ; takes the 100 uA reference
XCP    vcc  iref cap_cmim w=20u l=20u
XM1    vr1  iref vcc  vcc  sg13_hv_pmos w=80u l=1u ng=4
+ as=21.2p ad=15.2p ps=122.1u pd=81.52u           ; 80 uA to QR1
XM2A   vr2  iref vcc  vcc  sg13_hv_pmos w=200u l=1u ng=10
+ as=44p ad=38p ps=244.4u pd=203.8u               ; 200 uA to QR2, both modes
XM2B   s2   iref vcc  vcc  sg13_hv_pmos w=200u l=1u ng=10
+ as=44p ad=38p ps=244.4u pd=203.8u               ; 200 uA to QR2, high-gain only
XM3A   vr3  iref vcc  vcc  sg13_hv_pmos w=200u l=1u ng=10
+ as=44p ad=38p ps=244.4u pd=203.8u
XM3B   s3   iref vcc  vcc  sg13_hv_pmos w=200u l=1u ng=10
+ as=44p ad=38p ps=244.4u pd=203.8u
XM4    rn   iref vcc  vcc  sg13_hv_pmos w=100u l=1u ng=5
+ as=22p ad=22p ps=122.2u pd=122.2u               ; 100 uA to the sink reference

* mode switches, off with LP high
XS2    vr2  lp   s2   vcc  sg13_hv_pmos w=200u l=0.45u ng=10
+ as=44p ad=38p ps=244.4u pd=203.8u
XS3    vr3  lp   s3   vcc  sg13_hv_pmos w=200u l=0.45u ng=10
+ as=44p ad=38p ps=244.4u pd=203.8u

* QR1, copy of Q1 at 1/10
XQR1   vr1  bq1  eq1  vss  npn13G2 Nx=1
XRN1   vr1  bq1  vss  rppd w=1u l=77.1u           ; 20 kohm, 10 x Q1's base feed
XRE1   eq1  vss  vss  rppd w=1u l=1.478u          ; 452 ohm, 10 x the DC resistance of L_IN

* QR2 and QR3, references of the gain stages
XQR2   vr2  bq2  eq2  vss  npn13G2 Nx=1
XRN2   vr2  bq2  vss  rppd w=0.5u l=194u          ; 100 kohm, 10 x the base feed
XRE2   eq2  vss  vss  rppd w=1u l=2.051u          ; 600 ohm of rppd, so Q2's emitter drop ignores rsil's spread
XCR2   vr2  vss  cap_cmim w=36.5u l=36.5u
XQR3   vr3  bq3  eq3  vss  npn13G2 Nx=2          ; Q3's current density, so no Vbe offset stays in the low-power drop
XRN3   vr3  bq3  vss  rppd w=0.5u l=194u
XRE3   eq3  vss  vss  rppd w=2u l=1u              ; 164 ohm, with XRV3A and XRV3B sets Q3's emitter drop
XCR3   vr3  vss  cap_cmim w=36.5u l=36.5u

* supply-tracking share of QR3's current
* More than half of QR3's current comes from the supply through these resistors,
* so Q3's emitter drop grows at the high supply, where its collector has room
* for the larger swing of the fast corners, and shrinks at the low supply.
XRV3A  vcc  vr3  vss  rppd w=1u l=7.47u           ; 2 kohm, both modes
XRV3B  vcc  s3   vss  rppd w=1u l=3.5u            ; 970 ohm, through XS3, so off in low-power mode; smaller than XRV3A
*                                                   because XRV3A carries more once vr3 falls in low-power mode

* sink reference
XMN    rn   rn   vss  vss  sg13_lv_nmos w=5u l=0.5u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u             ; 1/80 of the sink
XRN    rn   vn   vss  rppd w=1u l=38.4u           ; 10 kohm filter
XCN    vn   vss  cap_cmim w=36.5u l=36.5u

.ends lna_bias
