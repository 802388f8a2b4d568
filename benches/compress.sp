* alfspan bench: 6 GHz gain with a -22 dBm tone, high-gain mode

.include cells/coils.spice
.include cells/alfspan_core.spice
.include cells/alfspan.spice

* amplifier
XDUT   rfin rfout vcc  0    iref lp   alfspan

* supply through the bond wire
VCC    vcc_s  0      {vdd}
RBW    vcc_s  vcc_b  0.2
LBW    vcc_b  vcc    1n

* reference current, drawn out of IREF
IREF   iref   0      100u
RREF   iref   0      1meg

* mode pin, high-gain
VLP    lp_s   0      0
RLP    lp_s   lp     1k

* -22 dBm available: 50.24 mV peak open-circuit behind 50 ohm
VS1    src    0      dc 0 ac 1 sin(0 50.24m 6g)
RS1    src    rfin   50
RS2    rfout  0      50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(rfout)

* small signal
ac lin 1 6g 6g
wrdata tone_ac.txt v(rfout)

* large signal
tran 4p 10n 0 4p
wrdata tone_tran.txt v(src) v(rfout)
.endc
.end
