* alfspan bench: two-tone intermodulation at 5.0 and 5.1 GHz, high-gain mode

.include cells/coils.spice
.include cells/alfspan_core.spice
.include cells/alfspan.spice

* available power of each tone. The expression must hold no spaces, because
* signoff reads a .param value only up to the first space when it checks that
* an override of pin_dbm reaches the deck.
.param pin_dbm = -35
.param vtone   = {2*sqrt(2*50*1e-3*pow(10,pin_dbm/10))}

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

* two tones in series behind 50 ohm
VT1    tone   0      dc 0 sin(0 {vtone} 5g)
VT2    src    tone   dc 0 sin(0 {vtone} 5.1g)
RS1    src    rfin   50
RS2    rfout  0      50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(src) v(rfout)

* 5 ns to settle, then two 100 MHz beat periods. Saving starts 1 ns early
* because the first saved point can fall just after the start time.
tran 2p 25n 4n 2p
wrdata iip3_tran.txt v(src) v(rfout)
.endc
.end
