* ==============================================================================
* lna_subband.spice : sub-band capacitor switched across the input coil
* ==============================================================================

.subckt lna_subband in sb vss

* sub-band capacitor, bottom plate on the switch side
XCSB   in   sw   cap_cmim w=12u l=12u             ; 0.22 pF, the largest that keeps the sub-band noise at the hot corners

* switch
* Sized for its off capacitance, which stays on the input node with SB low and
* costs noise at 10 GHz. 100 um leaves about 40 fF there in series with C_SB.
XMSW   sw   g    vss  vss  sg13_hv_nmos w=100u l=0.45u ng=10
+ as=22p ad=19p ps=124.4u pd=103.8u               ; about 40 ohm on, thick oxide for the full supply on its gate

* gate feed and pull-downs
XRG    sb   g    vss  rppd w=1u l=38.4u           ; 10 kohm, keeps the pin's edge off the input node
XRPD   sb   vss  vss  rppd w=0.5u l=194u          ; 100 kohm, an undriven pin selects the full band
XRSW   sw   vss  vss  rppd w=0.5u l=38.6u         ; 20 kohm, holds the switch node at ground while off

.ends lna_subband
