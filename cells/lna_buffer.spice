* ==============================================================================
* lna_buffer.spice : emitter-follower output buffer
* ==============================================================================

.subckt lna_buffer nin out vn vcc vss b4 e4

* input coupling and base stopper
XCC    nin  bi   cap_cmim w=36.5u l=36.5u         ; 2 pF
XRS    bi   b4   vss  rppd w=10u l=0.885u         ; 30 ohm stopper against the follower's negative input resistance

* base feed
XRF    vcc  f4   vss  rppd w=1u l=3.6u            ; 1 kohm
XCF    f4   vss  cap_cmim w=36.5u l=36.5u
XMF    f4   vn   vss  vss  sg13_lv_nmos w=5u l=0.5u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u             ; 100 uA through XRF holds the base below VCC whatever Q4's current gain
XRB    f4   bi   vss  rppd w=1u l=3.6u            ; 1 kohm, Q4's base current drops little here

* follower and sink
XQ4    vcc  b4   e4   vss  npn13G2 Nx=10          ; 9 mA
XMS    e4   vn   vss  vss  sg13_lv_nmos w=400u l=0.5u ng=40
+ as=79p ad=76p ps=435.8u pd=415.2u               ; 80 x the reference, 9 mA with its drain at 0.48 V

* output coupling
XCO    e4   out  cap_cmim w=57.7u l=57.7u         ; 5 pF

.ends lna_buffer
