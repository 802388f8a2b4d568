* alfspan bench: first network against its pi prototype, lossless coils

.include cells/coils.spice
.include cells/net_proto.spice
.include cells/alfspan_core.spice
.include cells/alfspan.spice

* converted network, the amplifier as netlisted, inter-stage coils lossless
XCONV  rfin  rfout  vcc  0  iref  lp  sb  alfspan lossless=1
VCC    vcc_s  0      {vdd}
RBW    vcc_s  vcc_b  0.2
LBW    vcc_b  vcc    1n
IREF   iref   0      100u
RREF   iref   0      1meg

* prototype network in place of T1 and R3a, x1 left open
XCORE  pin pin_e c1 x1 n1 c2 x2 n2 c3 x3 n3 pout pvcc 0 piref lp sb alfspan_core
CPIN   pin   0    60f
CPOUT  pout  0    60f
XLIN   pin_e 0    0    coil_lin  l=12n
XP1    c1    n1   pd1       net_proto ls0=5n ld1=16n ld2=16n r1_l=99.7u r2_l=74.45u ; R1=700 R2=525

* R1 and R2 return where R3a does, through R_D1 and its decap
XPRD   pd1   pvcc 0         rppd w=10u l=1.3u
XPCD   pd1   0              cap_cmim w=57u l=57u
XT2    c2    x2   n2   0    coil_t2   l1=0.4n l2=0.4n k=0.5 lossless=1
XT3    c3    x3   n3   0    coil_t3   l1=0.4n l2=0.4n k=0.5 lossless=1
VPCC   pvcc_s 0      {vdd}
RPBW   pvcc_s pvcc_b 0.2
LPBW   pvcc_b pvcc   1n
IPREF  piref  0      100u
RPREF  piref  0      1meg

* high-gain mode for both
VLP    lp_s   0      0
RLP    lp_s   lp     1k

* sub-band pin, full band
VSB    sb_s   0      0
RSB    sb_s   sb     1k

* ports
VS1    s1     0      dc 0 ac 1
RS1    s1     rfin   50
RS2    rfout  0      50
VS2    s2     0      dc 0 ac 1
RS3    s2     pin    50
RS4    pout   0      50

.control
set num_threads=1
save v(xconv.xcore.b2) v(xcore.b2)
ac lin 81 2g 10g
let proto_error = abs(db(v(xconv.xcore.b2)) - db(v(xcore.b2)))
meas ac proto_error_db max proto_error
let gain_conv_6g = db(2*v(xconv.xcore.b2)[40])
let gain_proto_6g = db(2*v(xcore.b2)[40])
echo "gain_conv_6g_db = $&gain_conv_6g"
echo "gain_proto_6g_db = $&gain_proto_6g"
.endc
.end
