* alfspan bench: transistor runs behind the real-number model

.include cells/coils.spice
.include cells/alfspan_core.spice
.include cells/alfspan.spice

.param lp_before = 0
.param lp_after  = 0
.param tone      = 0
.param tone_hz   = 6g
.param sb_on     = 0

* amplifier
XDUT   rfin rfout vcc  0    iref lp   sb   alfspan

* supply through the bond wire
VCC    vcc_s  0      {vdd}
RBW    vcc_s  vcc_b  0.2
LBW    vcc_b  vcc    1n

* reference current, drawn out of IREF
IREF   iref   0      100u
RREF   iref   0      1meg

* mode pin, lp_before up to 300 ns and lp_after from 301 to 800 ns, 1 ns edges
VLP    lp_s   0      pwl(0 {lp_before*vdd} 300n {lp_before*vdd} 301n {lp_after*vdd}
+                        800n {lp_after*vdd} 801n {lp_before*vdd})
RLP    lp_s   lp     1k

* sub-band pin, full band unless sb_on
VSB    sb_s   0      {sb_on*vdd}
RSB    sb_s   sb     1k

* ports, -22 dBm available with tone = 1
* The source and load resistors are noiseless, so inoise is the amplifier's own.
VS1    src    0      dc 0 ac 1 sin(0 {tone*50.24m} {tone_hz})
RS1    src    rfin   50 noisy=0
RS2    rfout  0      50 noisy=0

.control
set num_threads=1
set sqrnoise
set wr_singlescale
set wr_vecnames

* noise in both modes, ahead of the save list, which would leave .noise empty
noise v(rfout) VS1 lin 33 2g 10g
setplot previous
wrdata model_noise_hg.txt inoise_spectrum
alterparam lp_before = 1
alterparam lp_after = 1
reset
noise v(rfout) VS1 lin 33 2g 10g
setplot previous
wrdata model_noise_lp.txt inoise_spectrum

* noise with SB over the sub-band, low-power mode first
alterparam sb_on = 1
reset
noise v(rfout) VS1 lin 11 2g 3g
setplot previous
wrdata model_noise_lpsb.txt inoise_spectrum
alterparam lp_before = 0
alterparam lp_after = 0
reset
noise v(rfout) VS1 lin 11 2g 3g
setplot previous
wrdata model_noise_hgsb.txt inoise_spectrum
alterparam sb_on = 0

save v(src) v(rfout) v(lp) v(xdut.xcore.e2) v(xdut.xcore.e3)

* high-gain mode
alterparam lp_before = 0
alterparam lp_after = 0
reset
op
let e2 = v(xdut.xcore.e2)
let e3 = v(xdut.xcore.e3)
echo "operating hg $&e2 $&e3"
ac lin 300 0.1g 30g
wrdata model_ac_hg.txt v(rfout)
ac lin 1 6g 6g
wrdata model_ac6_hg.txt v(rfout)
alterparam tone = 1
reset
tran 4p 10n 0 4p
wrdata model_tone_hg.txt v(src) v(rfout)

* low-power mode
alterparam lp_before = 1
alterparam lp_after = 1
alterparam tone = 0
reset
op
let e2 = v(xdut.xcore.e2)
let e3 = v(xdut.xcore.e3)
echo "operating lp $&e2 $&e3"
ac lin 300 0.1g 30g
wrdata model_ac_lp.txt v(rfout)
ac lin 1 6g 6g
wrdata model_ac6_lp.txt v(rfout)
alterparam tone = 1
reset
tran 4p 10n 0 4p
wrdata model_tone_lp.txt v(src) v(rfout)

* both mode edges, no RF
alterparam lp_before = 0
alterparam lp_after = 1
alterparam tone = 0
reset
tran 0.2n 1300n 0 0.5n
wrdata model_settle.txt v(lp) v(xdut.xcore.e2) v(xdut.xcore.e3)

* high-gain mode with SB, tone at 2.5 GHz
alterparam lp_before = 0
alterparam lp_after = 0
alterparam sb_on = 1
reset
ac lin 300 0.1g 30g
wrdata model_ac_hgsb.txt v(rfout)
ac lin 1 2.5g 2.5g
wrdata model_ac2g5_hgsb.txt v(rfout)
alterparam tone = 1
alterparam tone_hz = 2.5g
reset
tran 10p 10n 0 10p
wrdata model_tone_hgsb.txt v(src) v(rfout)

* low-power mode with SB
alterparam lp_before = 1
alterparam lp_after = 1
alterparam tone = 0
reset
ac lin 300 0.1g 30g
wrdata model_ac_lpsb.txt v(rfout)
ac lin 1 2.5g 2.5g
wrdata model_ac2g5_lpsb.txt v(rfout)
.endc
.end
