* ==============================================================================
* lna_gain.spice : degenerated common-emitter gain stage
* ==============================================================================

.subckt lna_gain nin c x vr vcc vss lp b e
+ nx=10 re_l=10.2u r3_l=14.5u rlp_l=1.03u

* input coupling
XCC    nin  b    cap_cmim w=36.5u l=36.5u         ; 2 pF, 20 ns with the base feed

* gain device
XQ     c    b    e    vss  npn13G2 Nx={nx}        ; 4.3 to 4.9 mA high-gain, 0.48 to 0.57 of it in low-power
XRE    e    vss  vss  rsil w=2u l={re_l}          ; degeneration sets the gain near 1

* base bias
XRB    vr   b    vss  rppd w=1u l=38.4u           ; 10 kohm, mirror copy at 1/10 of the reference's 100 kohm

* load
XR3    x    d    vss  rsil w=2u l={r3_l}          ; R1||R2 of the next prototype
XCD    d    vss  cap_cmim w=57u l=57u
XRLP   d    vcc  vss  rppd w=4u l={rlp_l}         ; carries the halved current in low-power mode
XMB    d    lp   vcc  vcc  sg13_hv_pmos w=2000u l=0.45u ng=100
+ as=392p ad=380p ps=2120u pd=2038u             ; bridge, on in high-gain mode

.ends lna_gain
