coil inductance and Q at 4 GHz

* DIFFERENTIAL DRIVE
* The centre tap sits at the virtual ground of a differential drive, so holding
* it at 0 V gives the nodes a DC path without changing the impedance.
iac b a dc 0 ac 1
vct ct 0 0
xdut a b ct 0 coil

.control
ac lin 1 4g 4g
let z = v(a) - v(b)
let l_nh = imag(z) / (2 * pi * 4e9) * 1e9
let q = imag(z) / real(z)
echo "l_nh = $&l_nh"
echo "q = $&q"
.endc
.end
