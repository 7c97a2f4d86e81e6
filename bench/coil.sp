* coil quality factor at 2.46 GHz

* DIFFERENTIAL DRIVE
Xcoil p n 0 0 coil
Idrive n p dc 0 ac 1

.control
ac lin 1 2.46e9 2.46e9
let z = v(p) - v(n)
let q = imag(z) / real(z)
let l_nh = imag(z) / (2 * pi * 2.46e9) * 1e9
print q
echo "inductance_nh $&l_nh"
.endc
.end
