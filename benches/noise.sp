* alfspan bench: noise figure in high-gain mode, full band and with SB

.include cells/coils.spice
.include cells/alfspan_core.spice
.include cells/alfspan.spice

.param sb_on   = 0
.param iref_ua = 100

* amplifier
XDUT   rfin rfout vcc  0    iref lp   sb   alfspan

* supply through the bond wire
VCC    vcc_s  0      {vdd}
RBW    vcc_s  vcc_b  0.2
LBW    vcc_b  vcc    1n

* reference current, drawn out of IREF
IREF   iref   0      {iref_ua*1u}
RREF   iref   0      1meg

* mode pin, high-gain
VLP    lp_s   0      0
RLP    lp_s   lp     1k

* sub-band pin
VSB    sb_s   0      {sb_on*vdd}
RSB    sb_s   sb     1k

* ports
* The source and load resistors are noiseless, so inoise is the amplifier's
* own noise and the 290 K source term is added in the post script.
VS1    s1     0      dc 0 ac 1
RS1    s1     rfin   50 noisy=0
RS2    rfout  0      50 noisy=0

.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames

* full band
noise v(rfout) VS1 lin 33 2g 10g 1
setplot noise1
wrdata noise.txt all

* sub-band
alterparam sb_on = 1
reset
noise v(rfout) VS1 lin 11 2g 3g 1
setplot previous
wrdata noise_sb.txt all
.endc
.end
