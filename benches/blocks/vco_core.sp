vco_core start-up and supply current on the band 0 tank
.param off=0

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vcore vcore 0 {vdd}
vpd pd 0 {off*vdd}
vctl vctrl 0 {vdd/2}
xbias nc_cp nc_opamp ibias nc_div ibias_ac vcm pd vdd 0 bias

* OSCILLATING TANK
* Band 0 has every unit switched in, so it has the most loss and the lowest start-up gain.
xcoil a b ct 0 coil
xvar a b vctrl 0 vdd 0 varactor
xbank a b 0 0 0 0 vdd 0 cap_bank
xdut a b ibias pd vcore 0 vco_core
ikick a b pulse(0 1m 10p 10p 10p 100p 1)
.ic v(a)=0.65 v(b)=0.65

* SMALL-SIGNAL COPIES
* The same core and tank, and the tank alone, each driven by 1 A differential.
* The centre tap of the lone tank is held at the running common mode, since
* nothing else gives its nodes a DC path.
xcoil_full fa fb fct 0 coil
xvar_full fa fb vctrl 0 vdd 0 varactor
xbank_full fa fb 0 0 0 0 vdd 0 cap_bank
xdut_full fa fb ibias_ac pd vdd 0 vco_core
iac_full fb fa dc 0 ac 1
xcoil_tank ta tb tct 0 coil
xvar_tank ta tb vctrl 0 vdd 0 varactor
xbank_tank ta tb 0 0 0 0 vdd 0 cap_bank
iac_tank tb ta dc 0 ac 1
vct tct 0 0.65

* POWER-UP COPY
* A core with its tank held at the running common mode and its own bias block.
* It starts settled, spends 1 us in power-down and leaves it at 1.2 us.
vpd_up pdsrc_up 0 pwl(0 0 0.2u 0 0.201u {vdd} 1.2u {vdd} 1.201u 0)
rpd_up pdsrc_up pd_up 200
xbias_up nc_up_cp nc_up_opamp ibias_up nc_up_div nc_up_out vcm_up pd_up vdd 0 bias
vcore_up vcore_up 0 {vdd}
xdut_up ha hb ibias_up pd_up vcore_up 0 vco_core
vha ha 0 0.63
vhb hb 0 0.63

.options method=trap
.control
* START-UP GAIN AT THE RESONANCE
ac lin 401 3g 5g
let yfull = 1 / (v(fa) - v(fb))
let ytank = 1 / (v(ta) - v(tb))
let gcore = real(yfull - ytank)
let gtank = real(ytank)
let bfull = imag(yfull)
meas ac fres when bfull=0
meas ac gcore_at find gcore at=fres
meas ac gtank_at find gtank at=fres
let gain = -gcore_at / gtank_at
echo "startup_gain = $&gain"

* OSCILLATION
tran 5p 10n 0 5p
let tank = v(a) - v(b)
let common = (v(a) + v(b)) / 2
meas tran top max tank from=6n to=10n
meas tran bottom min tank from=6n to=10n
meas tran cm avg common from=6n to=10n
meas tran icore avg i(vcore) from=6n to=10n
meas tran t1 when tank=0 rise=20
meas tran t2 when tank=0 rise=30
let amplitude = (top - bottom) / 2
let current = -icore * 1e3
let f_ghz = 10 / (t2 - t1) / 1e9
echo "amplitude_v = $&amplitude"
echo "common_mode_v = $&cm"
echo "current_ma = $&current"
echo "f_ghz = $&f_ghz"

* POWER-UP
* The band search counts from 1.28 us after pd falls (128 reference cycles of bias
* settle and 32 of band settle), so the tail must be settled from then on. The main
* core is powered down first, since its tank would oscillate through the whole run.
alterparam off=1
reset
tran 2n 8u 0 2n
let iup = -i(vcore_up)
meas tran isettled find iup at=0.15u
meas tran ihigh max iup from=2.48u to=8u
meas tran ilow min iup from=2.48u to=8u
meas tran tfast when v(xdut_up.fast)=0.9 fall=last
let drift = max(abs(ihigh - isettled), abs(ilow - isettled)) / isettled * 100
let fast_us = (tfast - 1.2u) * 1e6
echo "powerup_error_pct = $&drift"
echo "fast_start_us = $&fast_us"

* POWER-DOWN
op
let ioff = -i(vcore) * 1e6
echo "off_current_ua = $&ioff"
.endc
.end
