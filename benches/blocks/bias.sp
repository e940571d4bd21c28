Bias block VCM, output currents, pulse recovery, start-up and power-down

* SUPPLIES
.options method=trap
vddn vddn 0 {vdd}
vddp vddp 0 {vdd}
vddr vddr 0 pwl(0 0 100n {vdd})
vlow vss 0 0
von pdon 0 0
voff pdoff 0 {vdd}

* RUNNING COPY
* Outputs go into ideal 0.6 V loads standing for the receiving nfet diodes.
xrun ibcp ibop ibvco ibdiv ibout vcm pdon vddn vss bias
vcp ibcp 0 0.6
vop ibop 0 0.6
vvco ibvco 0 0.6
vdiv ibdiv 0 0.6
vout ibout 0 0.6
ikick vcm 0 dc 0 ac 1 pulse(0 120u 200n 50p 50p 1n 1)
idrain 0 vcm pulse(0 120u 600n 50p 50p 1n 1)
xr1 proportional vcm vss sky130_fd_pr__res_high_po w=1 l=98.5 $ R1 and C1 as in the loop filter
xc1 proportional 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
ipump 0 proportional pulse(0 120u 1u 50p 50p 1n 1)

* SUPPLY RAMP COPY
xramp rcp rop rvco rdiv rout rcm pdon vddr vss bias
xmlcp rcp rcp vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ receiving diode, as in the op-amp
xmlop rop rop vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlvco rvco rvco vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmldiv rdiv rdiv vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlout rout rout vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense rcp rcps 0
xmlsense rcps rcps vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ammeter path, doubles the ib_cp load

* POWER-DOWN COPY
xoff pcp pop pvco pdiv pout pcm pdoff vddp vss bias
vpcp pcp 0 0.6
vpop pop 0 0.6
vpvco pvco 0 0.6
vpdiv pdiv 0 0.6
vpout pout 0 0.6

.control
setplot const
let quiet = 0
let settled = 0
op
let const.quiet = v(vcm)
let vcm_v = v(vcm)
let vcm_error_mv = 1000 * abs(v(vcm) - v(vddn) / 2)
let ib_cp_ua = 1e6 * i(vcp)
let ib_opamp_ua = 1e6 * i(vop)
let ib_vco_ua = 1e6 * i(vvco)
let ib_div_ua = 1e6 * i(vdiv)
let ib_out_ua = 1e6 * i(vout)
let const.settled = i(vcp) / 2
let current_ua = -1e6 * i(vddn) - ib_cp_ua - ib_opamp_ua - ib_vco_ua - ib_div_ua - ib_out_ua
let pd_current_ua = abs(1e6 * i(vddp))
echo "vcm_v = $&vcm_v"
echo "vcm_error_mv = $&vcm_error_mv"
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_opamp_ua = $&ib_opamp_ua"
echo "ib_vco_ua = $&ib_vco_ua"
echo "ib_div_ua = $&ib_div_ua"
echo "ib_out_ua = $&ib_out_ua"
echo "current_ua = $&current_ua"
echo "pd_current_ua = $&pd_current_ua"

* COMPLIANCE
dc vcp 0.5 0.9 0.4
let compliance_pct = 100 * abs(i(vcp)[1] - i(vcp)[0]) / abs(i(vcp)[0])
echo "compliance_pct = $&compliance_pct"

* OUTPUT IMPEDANCE
* R1 returns to vcm, so this impedance adds to R1 in the proportional path.
ac dec 10 10k 100meg
let impedance = mag(v(vcm))
meas ac vcm_zout_ohm find impedance at=2meg

* PULSE AND START-UP
* The sense diode shares the ib_cp output with its twin, so it settles at half of ib_cp.
tran 10p 1.6u
let fall = 1000 * (const.quiet - v(vcm))
let rise = 1000 * (v(vcm) - const.quiet)
meas tran vcm_fall_mv max fall from=199n to=590n
meas tran vcm_rise_mv max rise from=599n to=990n
let vcm_step_mv = max(vcm_fall_mv, vcm_rise_mv)
echo "vcm_step_mv = $&vcm_step_mv"
meas tran vcm_r1_step_mv max rise from=999n to=1.6u
let target = 0.95 * const.settled
let nanoseconds = time * 1e9 - 100
meas tran startup_ns find nanoseconds when i(vsense)=target rise=1
.endc

.end
