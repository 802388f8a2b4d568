* alfspan bench: two-port S-parameters in every mode

.include cells/coils.spice
.include cells/alfspan_core.spice
.include cells/alfspan.spice

.param lp_on  = 0
.param sb_on  = 0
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

* mode pin
VLP    lp_s   0      {lp_on*vdd}
RLP    lp_s   lp     1k

* sub-band pin
VSB    sb_s   0      {sb_on*vdd}
RSB    sb_s   sb     1k

* ports, 1 V open-circuit behind 50 ohm on the driven side
VS1    s1     0      dc 0 ac 1
RS1    s1     rfin   50
VS2    s2     0      dc 0 ac 0
RS2    s2     rfout  50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfin) v(rfout) @q.xdut.xcore.xin_xq1.qnpn13g2[ic]

* Q1 current from a transient
tran 0.1n 100n
meas tran q1_ic avg @q.xdut.xcore.xin_xq1.qnpn13g2[ic] from=80n to=100n
let q1_current_ma = q1_ic * 1000
echo "q1_current_ma = $&q1_current_ma"

* high-gain and low-power modes, full band, then with SB
foreach sb 0 1
  foreach lp 0 1
    set mode = hg
    if $lp = 1
      set mode = lp
    end
    if $sb = 1
      set mode = {$mode}sb
    end
    alterparam lp_on = $lp
    alterparam sb_on = $sb
    reset
    alter VS1 ac=1
    alter VS2 ac=0
    ac lin 300 0.1g 30g
    wrdata sparam_{$mode}_p1.txt v(rfin) v(rfout)
    alter VS1 ac=0
    alter VS2 ac=1
    ac lin 300 0.1g 30g
    wrdata sparam_{$mode}_p2.txt v(rfin) v(rfout)
  end
end
.endc
.end
