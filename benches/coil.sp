* drawn input coil bench: inductance and Q with the far end grounded

.include cells/coils_drawn.spice

* coil, driven at a with b and the substrate grounded
XL     a      0      0      coil_lin
IIN    0      a      dc 0 ac 1

.control
set num_threads=1
ac lin 3 1g 2g
let z = v(a)
let l_nh = 1e9*imag(z)/(2*pi*frequency)
let q = imag(z)/real(z)
let l_1g_nh = l_nh[0]
let l_2g_nh = l_nh[2]
let q_2g = q[2]
echo "l_1g_nh = $&l_1g_nh"
echo "l_2g_nh = $&l_2g_nh"
echo "q_2g = $&q_2g"
.endc
.end
