* alfspan bench: Q1 across two SB edges, no RF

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

* sub-band pin, high from 300 ns to 800 ns, 1 ns edges
VSB    sb_s   0      pwl(0 0 300n 0 301n {vdd} 800n {vdd} 801n 0)
RSB    sb_s   sb     1k

* idle ports
RS1    rfin   0      50
RS2    rfout  0      50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sb) @q.xdut.xcore.xin_xq1.qnpn13g2[ic]
tran 0.2n 1300n 0 0.5n
let q1 = @q.xdut.xcore.xin_xq1.qnpn13g2[ic]
wrdata sbstep.txt v(sb) q1
.endc
.end
