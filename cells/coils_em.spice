* ==============================================================================
* coils_em.spice : drawn coils' fitted models in the amplifier's places
* ==============================================================================

* The lumped values passed in by the amplifier are ignored here. T2 and T3 are
* one drawing, so both places take its model.

.include coil_models.spice

.subckt coil_lin a b vss l=1n
XM     a    b    vss  coil_lin_em
.ends coil_lin

.subckt coil_t1 c x n vss l1=1n l2=1n k=0.5 lossless=0
XM     c    x    n    vss  coil_t1_em
.ends coil_t1

.subckt coil_t2 c x n vss l1=1n l2=1n k=0.5 lossless=0
XM     c    x    n    vss  coil_t2_em
.ends coil_t2

.subckt coil_t3 c x n vss l1=1n l2=1n k=0.5 lossless=0
XM     c    x    n    vss  coil_t2_em
.ends coil_t3
