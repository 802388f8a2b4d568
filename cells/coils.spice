* ==============================================================================
* coils.spice : lumped coils and coupled pairs outside the core
* ==============================================================================

* Series resistance is 2 pi 6 GHz L / 10 for a Q of 10 at 6 GHz. lossless=1 leaves a 1 uohm stub
* because ngspice refuses a zero resistor.

.subckt coil a b l=1n lossless=0
RS     a    m    {lossless ? 1u : 3.7699e9*l}
L1     m    b    {l}
.ends coil

* L1 from c to x and L2 from n to x, dots at c and n
.subckt coil_pair c x n l1=1n l2=1n k=0.5 lossless=0
RS1    c    ci   {lossless ? 1u : 3.7699e9*l1}
RS2    n    ni   {lossless ? 1u : 3.7699e9*l2}
L1     ci   x    {l1}
L2     ni   x    {l2}
K1     L1   L2   {k}
.ends coil_pair

* ------------------------------------------------------------------------------
* Places in the amplifier
* ------------------------------------------------------------------------------

* vss is the substrate under a drawn coil, which the lumped coils leave open

.subckt coil_lin a b vss l=1n
XL     a    b    coil      l={l}
.ends coil_lin

.subckt coil_t1 c x n vss l1=1n l2=1n k=0.5 lossless=0
XP     c    x    n    coil_pair l1={l1} l2={l2} k={k} lossless={lossless}
.ends coil_t1

.subckt coil_t2 c x n vss l1=1n l2=1n k=0.5 lossless=0
XP     c    x    n    coil_pair l1={l1} l2={l2} k={k} lossless={lossless}
.ends coil_t2

.subckt coil_t3 c x n vss l1=1n l2=1n k=0.5 lossless=0
XP     c    x    n    coil_pair l1={l1} l2={l2} k={k} lossless={lossless}
.ends coil_t3
