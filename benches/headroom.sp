* alfspan bench: HBT headroom in both modes, DC then with the -22 dBm tone

.include cells/coils.spice
.include cells/alfspan_core.spice
.include cells/alfspan.spice

.param lp_on = 0

* amplifier
XDUT   rfin rfout vcc  0    iref lp   sb   alfspan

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

* sub-band pin, full band
VSB    sb_s   0      0
RSB    sb_s   sb     1k

* -22 dBm tone from 5 ns, 50.24 mV peak open-circuit behind 50 ohm
VS1    src    0      dc 0 sin(0 50.24m 6g 5n)
RS1    src    rfin   50
RS2    rfout  0      50

.control
set num_threads=1
save vcc xdut.c1 xdut.in xdut.c2 xdut.c3 xdut.xcore.b1
+ xdut.xcore.b2 xdut.xcore.e2 xdut.xcore.b3 xdut.xcore.e3
+ xdut.xcore.b4 xdut.xcore.e4
+ xdut.xcore.vr1 xdut.xcore.bq1 xdut.xcore.eq1
+ xdut.xcore.vr2 xdut.xcore.bq2 xdut.xcore.eq2
+ xdut.xcore.vr3 xdut.xcore.bq3 xdut.xcore.eq3

let lp_value = 0
foreach mode hg lp
  alterparam lp_on = $&lp_value
  reset
  tran 4p 10n 0 4p

  * junction voltages
  let cb_q1  = v(xdut.c1) - v(xdut.xcore.b1)
  let cb_q2  = v(xdut.c2) - v(xdut.xcore.b2)
  let cb_q3  = v(xdut.c3) - v(xdut.xcore.b3)
  let cb_q4  = v(vcc) - v(xdut.xcore.b4)
  let cb_qr1 = v(xdut.xcore.vr1) - v(xdut.xcore.bq1)
  let cb_qr2 = v(xdut.xcore.vr2) - v(xdut.xcore.bq2)
  let cb_qr3 = v(xdut.xcore.vr3) - v(xdut.xcore.bq3)
  let ce_q1  = v(xdut.c1) - v(xdut.in)
  let ce_q2  = v(xdut.c2) - v(xdut.xcore.e2)
  let ce_q3  = v(xdut.c3) - v(xdut.xcore.e3)
  let ce_q4  = v(vcc) - v(xdut.xcore.e4)
  let ce_qr1 = v(xdut.xcore.vr1) - v(xdut.xcore.eq1)
  let ce_qr2 = v(xdut.xcore.vr2) - v(xdut.xcore.eq2)
  let ce_qr3 = v(xdut.xcore.vr3) - v(xdut.xcore.eq3)

  * DC before the tone
  meas tran vcb_q1  avg cb_q1 from=3n to=5n
  meas tran vcb_q2  avg cb_q2 from=3n to=5n
  meas tran vcb_q3  avg cb_q3 from=3n to=5n
  meas tran vcb_q4  avg cb_q4 from=3n to=5n
  meas tran vcb_qr1 avg cb_qr1 from=3n to=5n
  meas tran vcb_qr2 avg cb_qr2 from=3n to=5n
  meas tran vcb_qr3 avg cb_qr3 from=3n to=5n
  meas tran vce_q1  avg ce_q1 from=3n to=5n
  meas tran vce_q2  avg ce_q2 from=3n to=5n
  meas tran vce_q3  avg ce_q3 from=3n to=5n
  meas tran vce_q4  avg ce_q4 from=3n to=5n

  * peaks with the tone
  meas tran vce_q1_peak  max ce_q1 from=5n to=10n
  meas tran vce_q2_peak  max ce_q2 from=5n to=10n
  meas tran vce_q3_peak  max ce_q3 from=5n to=10n
  meas tran vce_q4_peak  max ce_q4 from=5n to=10n
  meas tran vce_qr1_peak max ce_qr1 from=5n to=10n
  meas tran vce_qr2_peak max ce_qr2 from=5n to=10n
  meas tran vce_qr3_peak max ce_qr3 from=5n to=10n
  meas tran vcb_q4_low   min cb_q4 from=5n to=10n
  meas tran vds_sink_low min v(xdut.xcore.e4) from=5n to=10n

  * record
  echo "vcb_q1_$mode = $&vcb_q1"
  echo "vcb_q2_$mode = $&vcb_q2"
  echo "vcb_q3_$mode = $&vcb_q3"
  echo "vcb_q4_$mode = $&vcb_q4"
  echo "vcb_qr1_$mode = $&vcb_qr1"
  echo "vcb_qr2_$mode = $&vcb_qr2"
  echo "vcb_qr3_$mode = $&vcb_qr3"
  echo "vce_q1_$mode = $&vce_q1"
  echo "vce_q2_$mode = $&vce_q2"
  echo "vce_q3_$mode = $&vce_q3"
  echo "vce_q4_$mode = $&vce_q4"
  echo "vce_q1_peak_$mode = $&vce_q1_peak"
  echo "vce_q2_peak_$mode = $&vce_q2_peak"
  echo "vce_q3_peak_$mode = $&vce_q3_peak"
  echo "vce_q4_peak_$mode = $&vce_q4_peak"
  echo "vce_qr1_peak_$mode = $&vce_qr1_peak"
  echo "vce_qr2_peak_$mode = $&vce_qr2_peak"
  echo "vce_qr3_peak_$mode = $&vce_qr3_peak"
  echo "vcb_q4_low_$mode = $&vcb_q4_low"
  echo "vds_sink_low_$mode = $&vds_sink_low"

  * worst of this mode
  * Values stay in vectors, because compose reads "0.2 -0.03" from a word
  * list as the single value 0.17 and would hide a negative Vcb.
  let vcb_mode = vector(7)
  let vcb_mode[0] = vcb_q1
  let vcb_mode[1] = vcb_q2
  let vcb_mode[2] = vcb_q3
  let vcb_mode[3] = vcb_q4
  let vcb_mode[4] = vcb_qr1
  let vcb_mode[5] = vcb_qr2
  let vcb_mode[6] = vcb_qr3
  let vce_mode = vector(7)
  let vce_mode[0] = vce_q1_peak
  let vce_mode[1] = vce_q2_peak
  let vce_mode[2] = vce_q3_peak
  let vce_mode[3] = vce_q4_peak
  let vce_mode[4] = vce_qr1_peak
  let vce_mode[5] = vce_qr2_peak
  let vce_mode[6] = vce_qr3_peak
  let vcb_low = vecmin(vcb_mode)
  let vce_high = vecmax(vce_mode)
  echo "vcb_min_$mode = $&vcb_low"
  echo "vce_max_$mode = $&vce_high"
  if lp_value = 0
    set vcb_hg = "$&vcb_low"
    set vce_hg = "$&vce_high"
  else
    set vcb_lp = "$&vcb_low"
    set vce_lp = "$&vce_high"
  end
  let lp_value = 1
end

* worst over both modes
let vcb_min_v = $vcb_hg
if $vcb_lp < vcb_min_v
  let vcb_min_v = $vcb_lp
end
let vce_max_v = $vce_hg
if $vce_lp > vce_max_v
  let vce_max_v = $vce_lp
end
echo "vcb_min_v = $&vcb_min_v"
echo "vce_max_v = $&vce_max_v"
.endc
.end
