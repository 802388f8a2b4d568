* ==============================================================================
* coils_drawn.spice : the drawn coils as the kit's LVS deck reads them
* ==============================================================================

* input coil, the kit's inductor2 as layout/coils.py draws it
.subckt coil_lin a b vss
XL1   a  b  vss  inductor2  w=8.5u s=2.1u d=130.56u nr_r=7
.ends coil_lin

* second and third stage transformer
.subckt coil_t2 c x n vss
L1    c  x  0.4n
L2    n  x  0.4n
K1    L1 L2 0.5
.ends coil_t2

* first stage transformer
.subckt coil_t1 c x n vss
L1    c  x  9.081n
L2    n  x  9.081n
K1    L1 L2 0.7619
.ends coil_t1
