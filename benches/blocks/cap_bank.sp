cap_bank capacitance of each bit and switch Q at 4 GHz
.param code3=1 code2=1 code1=1 code0=1

* TANK BIAS AND DRIVE
vdd vdd 0 {vdd}
va a 0 dc 0.65 ac 0.5
vb b 0 dc 0.65 ac -0.5
vb3 band3 0 {code3*vdd}
vb2 band2 0 {code2*vdd}
vb1 band1 0 {code1*vdd}
vb0 band0 0 {code0*vdd}
xdut a b band3 band2 band1 band0 vdd 0 cap_bank

.control
* CODE 15, EVERY UNIT OUT
ac lin 1 4g 4g
let off_im = imag(-i(va))
let c_off_ff = off_im / (2 * pi * 4e9) * 1e15
set off_im = "$&off_im"
echo "c_off_ff = $&c_off_ff"

* ONE BIT IN AT A TIME
alterparam code0=0
reset
ac lin 1 4g 4g
let c_bit0_ff = (imag(-i(va)) - $off_im) / (2 * pi * 4e9) * 1e15
echo "c_bit0_ff = $&c_bit0_ff"

alterparam code0=1
alterparam code1=0
reset
ac lin 1 4g 4g
let c_bit1_ff = (imag(-i(va)) - $off_im) / (2 * pi * 4e9) * 1e15
echo "c_bit1_ff = $&c_bit1_ff"

alterparam code1=1
alterparam code2=0
reset
ac lin 1 4g 4g
let c_bit2_ff = (imag(-i(va)) - $off_im) / (2 * pi * 4e9) * 1e15
echo "c_bit2_ff = $&c_bit2_ff"

alterparam code2=1
alterparam code3=0
reset
ac lin 1 4g 4g
let c_bit3_ff = (imag(-i(va)) - $off_im) / (2 * pi * 4e9) * 1e15
echo "c_bit3_ff = $&c_bit3_ff"

* CODE 0, EVERY UNIT IN
* The switch Q of a bit is the voltage across its two unit capacitors over the
* voltage across its switch, both carrying the same branch current.
alterparam code0=0
alterparam code1=0
alterparam code2=0
reset
ac lin 1 4g 4g
let c_on_ff = imag(-i(va)) / (2 * pi * 4e9) * 1e15
let q_on = imag(-i(va)) / real(-i(va))
echo "c_on_ff = $&c_on_ff"
echo "q_on = $&q_on"
let q_sw0 = abs(v(a) - v(xdut.pa0) + v(xdut.pb0) - v(b)) / abs(v(xdut.pa0) - v(xdut.pb0))
let q_sw1 = abs(v(a) - v(xdut.pa1) + v(xdut.pb1) - v(b)) / abs(v(xdut.pa1) - v(xdut.pb1))
let q_sw2 = abs(v(a) - v(xdut.pa2) + v(xdut.pb2) - v(b)) / abs(v(xdut.pa2) - v(xdut.pb2))
let q_sw3 = abs(v(a) - v(xdut.pa3) + v(xdut.pb3) - v(b)) / abs(v(xdut.pa3) - v(xdut.pb3))
echo "q_sw0 = $&q_sw0"
echo "q_sw1 = $&q_sw1"
echo "q_sw2 = $&q_sw2"
echo "q_sw3 = $&q_sw3"
.endc
.end
