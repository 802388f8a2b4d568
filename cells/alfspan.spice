* ==============================================================================
* alfspan.spice : LNA with its coils and pads
* ==============================================================================

.subckt alfspan rfin rfout vcc vss iref lp sb lossless=0

* pads
CPIN   rfin  vss  60f
CPOUT  rfout vss  60f

* core
XCORE  rfin in c1 x1 n1 c2 x2 n2 c3 x3 n3 rfout vcc vss iref lp sb alfspan_core

* coils, one subcircuit a place, so that the drawn coils' models can stand in
* for any of them

* input coil
XLIN   in   vss  vss  coil_lin  l=12n                 ; its 45 ohm sets Q1's bias, so it stays lossy

* inter-stage networks, lossless=1 for the prototype comparison
XT1    c1   x1   n1   vss  coil_t1 l1=9.081n l2=9.081n k=0.7619 lossless={lossless} ; LS0=5n LD1=16n LD2=16n R1=700 R2=525
XT2    c2   x2   n2   vss  coil_t2 l1=0.4n   l2=0.4n   k=0.5    lossless={lossless} ; LS0=0.6n LD1=0.6n LD2=0.6n R1=95 R2=95
XT3    c3   x3   n3   vss  coil_t3 l1=0.4n   l2=0.4n   k=0.5    lossless={lossless} ; LS0=0.6n LD1=0.6n LD2=0.6n R1=137 R2=137

.ends alfspan
