* alfspan bench: gain with a -22 dBm tone, high-gain mode

.include cells/coils.spice
.include cells/alfspan_core.spice
.include cells/alfspan.spice

* tone frequency, and SB for the sub-band row
.param tone_ghz = 6
.param sb_on    = 0

* amplifier
XDUT   rfin rfout vcc  0    iref lp   sb   alfspan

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

* sub-band pin
VSB    sb_s   0      {sb_on*vdd}
RSB    sb_s   sb     1k

* -22 dBm available: 50.24 mV peak open-circuit behind 50 ohm
VS1    src    0      dc 0 ac 1 sin(0 50.24m {tone_ghz*1e9})
RS1    src    rfin   50
RS2    rfout  0      50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(rfout)

* the source's frequency, and 4 ns with 36 of its periods to settle and measure
let tone = @VS1[sin][2]
let stop = 4e-9 + 36/tone

* small signal
ac lin 1 $&tone $&tone
wrdata tone_ac.txt v(rfout)

* large signal
tran 4p $&stop 0 4p
wrdata tone_tran.txt v(src) v(rfout)
.endc
.end
