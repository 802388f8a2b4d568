* ==============================================================================
* net_proto.spice : pi-type peaking prototype of an inter-stage network
* ==============================================================================

* Reference for the converted coil pair only, never part of the amplifier.
* The coils are lossless.

.subckt net_proto c n vcc ls0=5n ld1=8n ld2=8n r1_l=106.9u r2_l=52.8u

* series arm
LS0    c    n    {ls0}

* collector-side shunt
LD1    c    a    {ld1}
XR1    a    vcc  vcc  rsil w=1u l={r1_l}

* base-side shunt
LD2    n    b    {ld2}
XR2    b    vcc  vcc  rsil w=1u l={r2_l}

.ends net_proto
