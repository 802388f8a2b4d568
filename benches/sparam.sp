* alfspan bench: two-port S-parameters in both modes

.include cells/coils.spice
.include cells/alfspan_core.spice
.include cells/alfspan.spice

.param lp_on = 0

* amplifier
XDUT   rfin rfout vcc  0    iref lp   alfspan

* supply through the bond wire
VCC    vcc_s  0      {vdd}
RBW    vcc_s  vcc_b  0.2
LBW    vcc_b  vcc    1n

* reference current, drawn out of IREF
IREF   iref   0      100u
RREF   iref   0      1meg

* mode pin
VLP    lp_s   0      {lp_on*vdd}
RLP    lp_s   lp     1k

* ports, 1 V open-circuit behind 50 ohm on the driven side
VS1    s1     0      dc 0 ac 1
RS1    s1     rfin   50
VS2    s2     0      dc 0 ac 0
RS2    s2     rfout  50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfin) v(rfout) v(xdut.in)

* Q1 current from a transient
tran 0.1n 100n
meas tran vin_dc avg v(xdut.in) from=80n to=100n
let q1_current_ma = vin_dc / (3.7699e9*12e-9) * 1000
echo "q1_current_ma = $&q1_current_ma"

* high-gain mode
ac lin 300 0.1g 30g
wrdata sparam_hg_p1.txt v(rfin) v(rfout)
alter VS1 ac=0
alter VS2 ac=1
ac lin 300 0.1g 30g
wrdata sparam_hg_p2.txt v(rfin) v(rfout)

* low-power mode
alterparam lp_on = 1
reset
alter VS1 ac=1
alter VS2 ac=0
ac lin 300 0.1g 30g
wrdata sparam_lp_p1.txt v(rfin) v(rfout)
alter VS1 ac=0
alter VS2 ac=1
ac lin 300 0.1g 30g
wrdata sparam_lp_p2.txt v(rfin) v(rfout)
.endc
.end
