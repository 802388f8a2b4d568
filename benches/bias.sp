* alfspan bench: Q1 bias with RFIN blocked at DC, and the IREF pin, high-gain mode

.include cells/coils.spice
.include cells/alfspan_core.spice
.include cells/alfspan.spice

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

* sub-band pin, full band
VSB    sb_s   0      0
RSB    sb_s   sb     1k

* source behind a blocking capacitor, as a receiver's input filter may be
RS1    rfin_s 0      50
CBLK   rfin_s rfin   100p
RS2    rfout  0      50

.control
set num_threads=1
save v(iref) @q.xdut.xcore.xin_xq1.qnpn13g2[ic]
tran 0.5n 200n
meas tran iref_pin_v avg v(iref) from=150n to=200n
meas tran q1_ic avg @q.xdut.xcore.xin_xq1.qnpn13g2[ic] from=150n to=200n
let q1_current_ma = q1_ic * 1000
echo "q1_current_ma = $&q1_current_ma"
echo "iref_pin_v = $&iref_pin_v"
.endc
.end
