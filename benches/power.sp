* alfspan bench: DC power at idle, high-gain mode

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

* idle ports
RS1    rfin   0      50
RS2    rfout  0      50

.control
set num_threads=1
save v(vcc_s) i(VCC)
tran 0.5n 200n
let supply_power = -v(vcc_s)*i(VCC)
meas tran pdc avg supply_power from=150n to=200n
meas tran idd avg i(VCC) from=150n to=200n
let pdc_mw = pdc*1000
let idd_ma = -idd*1000
echo "pdc_mw = $&pdc_mw"
echo "idd_ma = $&idd_ma"
.endc
.end
