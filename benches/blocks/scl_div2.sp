SCL divide-by-2 at 4 and 5 GHz
.param fin=4e9

* SUPPLIES
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}
vpd pd 0 0
vrst rst 0 0

* TANK DRIVE
* 0.4 V peak each side is the smallest swing the tank gives.
vtp tp 0 sin({vdd/2} 0.4 {fin} 0 0 0)
vtn tn 0 sin({vdd/2} 0.4 {fin} 0 0 180)
rtp tp inp 150
rtn tn inn 150

* DUT WITH ITS BIAS AND LOADS
xbias nc_cp nc_opamp nc_vco ibias nc_out vcm pd vdd 0 bias
xdut inp inn outp outn ibias pd vdut 0 scl_div2
xnext outp rst next nextb vdd 0 tspc_div2
xlp lmux outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mux input
xln lmux outp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mux input
cw outp 0 13f $ wire load estimate, first stage and route to the mux

* The latches are symmetric, so the operating point sits at their metastable state.
* Setting both latches at time zero stands in for the noise that starts them on silicon.
.ic v(xdut.mp)=1.7 v(xdut.mn)=1.2 v(xdut.sp)=1.2 v(xdut.sn)=1.7

.options method=trap
.control
* 4 GHZ
tran 5p 12n 0 5p
let half = v(vdd)[0] / 2
let latch = v(xdut.sp) - v(xdut.sn)
meas tran t1 when v(outp)=$&half rise=10
meas tran t2 when v(outp)=$&half rise=20
meas tran high max v(outp) from=5n to=12n
meas tran low min v(outp) from=5n to=12n
meas tran peak max latch from=5n to=12n
meas tran idut avg i(vdut) from=5n to=12n
let period = (t2 - t1) / 10 * 1e12
let swing = high - low
let peak_mv = peak * 1e3
let current = -idut * 1e3
set period_4ghz = "$&period"
set out_swing = "$&swing"
set latch_swing = "$&peak_mv"
set current = "$&current"

* 5 GHZ
alterparam fin=5e9
reset
tran 4p 10n 0 4p
let half = v(vdd)[0] / 2
meas tran t1 when v(outp)=$&half rise=10
meas tran t2 when v(outp)=$&half rise=20
let period = (t2 - t1) / 10 * 1e12
set period_5ghz = "$&period"

* POWER-DOWN
alterparam fin=4e9
reset
alter vpd dc=1.8
op
let leak = -i(vdut) * 1e6
set pd_current = "$&leak"

echo "period_4ghz_ps = $period_4ghz"
echo "period_5ghz_ps = $period_5ghz"
echo "out_swing_v = $out_swing"
echo "latch_swing_mv = $latch_swing"
echo "current_ma = $current"
echo "pd_current_ua = $pd_current"
.endc
.end
