varactor small-signal C-V at the tank common mode

* TANK BIAS AND DRIVE
vdd vdd 0 {vdd}
va a 0 dc 0.65 ac 0.5
vb b 0 dc 0.65 ac -0.5
vctl vctrl 0 0.3
xdut a b vctrl 0 vdd 0 varactor

.control
let w = 2 * pi * 4e9
ac lin 1 4g 4g
let c = imag(-i(va)) / w * 1e15
let q = imag(-i(va)) / real(-i(va))
echo "c_0v3_ff = $&c"
echo "q_0v3 = $&q"

alter vctl dc = 0.6
ac lin 1 4g 4g
let c = imag(-i(va)) / const.w * 1e15
echo "c_0v6_ff = $&c"

alter vctl dc = 0.9
ac lin 1 4g 4g
let c = imag(-i(va)) / const.w * 1e15
let q = imag(-i(va)) / real(-i(va))
echo "c_0v9_ff = $&c"
echo "q_0v9 = $&q"

alter vctl dc = 1.2
ac lin 1 4g 4g
let c = imag(-i(va)) / const.w * 1e15
echo "c_1v2_ff = $&c"

alter vctl dc = 1.5
ac lin 1 4g 4g
let c = imag(-i(va)) / const.w * 1e15
let q = imag(-i(va)) / real(-i(va))
echo "c_1v5_ff = $&c"
echo "q_1v5 = $&q"
.endc
.end
