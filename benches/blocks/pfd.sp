pfd block bench

vsupply vdd 0 {vdd}

* DETECTOR WITH ITS LOADS
.subckt pfd_case ref_source fb_source hold vdd vss
rref ref_source ref 100
rfb fb_source fb 100
xdetector ref fb hold up upb dn dnb lockwin vdd vss pfd
xload_up up vdd vss gates_up
xload_upb upb vdd vss gates_up
xload_dn dn vdd vss gates_dn
xload_dnb dnb vdd vss gates_dn
xlogic_n lockwin_sink lockwin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic input
xlogic_p lockwin_sink lockwin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic input
clockwin lockwin vss 10f $ wire load estimate, pfd to logic
.ends pfd_case

* The main slice takes UP on its sink switch and the five auxiliary slices on their
* source switches, so UP and UPB each see one nfet and five pfet switch gates, and DN
* and DNB the reverse.
.subckt gates_up node vdd vss
xgate_n vss node vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ main slice switch
xgate_p vdd node vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ five auxiliary slice switches
cwire node vss 10f $ wire load estimate, pfd to six slices
.ends gates_up

.subckt gates_dn node vdd vss
xgate_n vss node vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ five auxiliary slice switches
xgate_p vdd node vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ main slice switch
cwire node vss 10f $ wire load estimate, pfd to six slices
.ends gates_dn

* The cases that set the pulse widths and the output skew drive six real slices, biased
* by cp_bias at code 4, because a switch gate's capacitance depends on its channel.
.subckt pfd_pump_case ref_source fb_source hold vcm vbp vbpc vbn vbnc vdd vss
rref ref_source ref 100
rfb fb_source fb 100
xdetector ref fb hold up upb dn dnb lockwin vdd vss pfd
xmain dn dnb up upb vcm vcm vbp vbpc vbn vbnc vdd vss cp
xaux1 up upb dn dnb vcm vcm vbp vbpc vbn vbnc vdd vss cp
xaux2 up upb dn dnb vcm vcm vbp vbpc vbn vbnc vdd vss cp
xaux3 up upb dn dnb vcm vcm vbp vbpc vbn vbnc vdd vss cp
xaux4 up upb dn dnb vcm vcm vbp vbpc vbn vbnc vdd vss cp
xaux5 up upb dn dnb vcm vcm vbp vbpc vbn vbnc vdd vss cp
cwup up vss 10f $ wire load estimate, pfd to six slices
cwupb upb vss 10f $ wire load estimate, pfd to six slices
cwdn dn vss 10f $ wire load estimate, pfd to six slices
cwdnb dnb vss 10f $ wire load estimate, pfd to six slices
xlogic_n lockwin_sink lockwin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic input
xlogic_p lockwin_sink lockwin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic input
clockwin lockwin vss 10f $ wire load estimate, pfd to logic
.ends pfd_pump_case

* PUMP BIAS, CODE 4
* The slice outputs and dump are held at VCM by a source, and cp_bias keeps its own dump buffer.
vcm vcm 0 {vdd/2}
ibias vdd ibias 20u
vpd pd 0 0
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xbias ibias trim2 trim1 trim0 vcm vbp vbpc vbn vbnc bias_dump pd vdd 0 cp_bias

* STIMULUS
vref ref_source 0 pulse(0 {vdd} 2n 50p 50p 3.95n 8n)
vfb_lag fb_lag 0 pulse(0 {vdd} 3n 50p 50p 3.95n 8n)
vfb_lead fb_lead 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)
vfb_lag300 fb_lag300 0 pulse(0 {vdd} 2.3n 50p 50p 3.95n 8n)
vfb_lead300 fb_lead300 0 pulse(0 {vdd} 1.7n 50p 50p 3.95n 8n)
vfb_zero fb_zero 0 pulse(0 {vdd} 2n 50p 50p 3.95n 8n)
* The ramps move fb by 25 ps a cycle to find the lock window threshold. Each sign
* has two ramps, from 220 ps and from 395 ps, so the run ends after nine cycles.
vfb_ramp_lag_low fb_ramp_lag_low 0 pulse(0 {vdd} 2.22n 50p 50p 3.95n 8.025n)
vfb_ramp_lag_high fb_ramp_lag_high 0 pulse(0 {vdd} 2.395n 50p 50p 3.95n 8.025n)
vfb_ramp_lead_low fb_ramp_lead_low 0 pulse(0 {vdd} 1.78n 50p 50p 3.95n 7.975n)
vfb_ramp_lead_high fb_ramp_lead_high 0 pulse(0 {vdd} 1.605n 50p 50p 3.95n 7.975n)
* hold is released before the first edge, as the logic does, so every case starts from reset.
vhold_off hold_off 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
vhold_on hold_on 0 {vdd}

* TIME STEP
* The run takes steps of up to 100 ps. This source only places time points: its
* corners every 10 ps hold the step to 10 ps over the edges that set the widths
* and the crossings, from 25 ns to 27.8 ns.
vgrid grid 0 pwl(25.00n 0m 25.01n 1m 25.02n 0m 25.03n 1m 25.04n 0m 25.05n 1m 25.06n 0m 25.07n 1m 25.08n 0m 25.09n 1m
+ 25.10n 0m 25.11n 1m 25.12n 0m 25.13n 1m 25.14n 0m 25.15n 1m 25.16n 0m 25.17n 1m 25.18n 0m 25.19n 1m
+ 25.20n 0m 25.21n 1m 25.22n 0m 25.23n 1m 25.24n 0m 25.25n 1m 25.26n 0m 25.27n 1m 25.28n 0m 25.29n 1m
+ 25.30n 0m 25.31n 1m 25.32n 0m 25.33n 1m 25.34n 0m 25.35n 1m 25.36n 0m 25.37n 1m 25.38n 0m 25.39n 1m
+ 25.40n 0m 25.41n 1m 25.42n 0m 25.43n 1m 25.44n 0m 25.45n 1m 25.46n 0m 25.47n 1m 25.48n 0m 25.49n 1m
+ 25.50n 0m 25.51n 1m 25.52n 0m 25.53n 1m 25.54n 0m 25.55n 1m 25.56n 0m 25.57n 1m 25.58n 0m 25.59n 1m
+ 25.60n 0m 25.61n 1m 25.62n 0m 25.63n 1m 25.64n 0m 25.65n 1m 25.66n 0m 25.67n 1m 25.68n 0m 25.69n 1m
+ 25.70n 0m 25.71n 1m 25.72n 0m 25.73n 1m 25.74n 0m 25.75n 1m 25.76n 0m 25.77n 1m 25.78n 0m 25.79n 1m
+ 25.80n 0m 25.81n 1m 25.82n 0m 25.83n 1m 25.84n 0m 25.85n 1m 25.86n 0m 25.87n 1m 25.88n 0m 25.89n 1m
+ 25.90n 0m 25.91n 1m 25.92n 0m 25.93n 1m 25.94n 0m 25.95n 1m 25.96n 0m 25.97n 1m 25.98n 0m 25.99n 1m
+ 26.00n 0m 26.01n 1m 26.02n 0m 26.03n 1m 26.04n 0m 26.05n 1m 26.06n 0m 26.07n 1m 26.08n 0m 26.09n 1m
+ 26.10n 0m 26.11n 1m 26.12n 0m 26.13n 1m 26.14n 0m 26.15n 1m 26.16n 0m 26.17n 1m 26.18n 0m 26.19n 1m
+ 26.20n 0m 26.21n 1m 26.22n 0m 26.23n 1m 26.24n 0m 26.25n 1m 26.26n 0m 26.27n 1m 26.28n 0m 26.29n 1m
+ 26.30n 0m 26.31n 1m 26.32n 0m 26.33n 1m 26.34n 0m 26.35n 1m 26.36n 0m 26.37n 1m 26.38n 0m 26.39n 1m
+ 26.40n 0m 26.41n 1m 26.42n 0m 26.43n 1m 26.44n 0m 26.45n 1m 26.46n 0m 26.47n 1m 26.48n 0m 26.49n 1m
+ 26.50n 0m 26.51n 1m 26.52n 0m 26.53n 1m 26.54n 0m 26.55n 1m 26.56n 0m 26.57n 1m 26.58n 0m 26.59n 1m
+ 26.60n 0m 26.61n 1m 26.62n 0m 26.63n 1m 26.64n 0m 26.65n 1m 26.66n 0m 26.67n 1m 26.68n 0m 26.69n 1m
+ 26.70n 0m 26.71n 1m 26.72n 0m 26.73n 1m 26.74n 0m 26.75n 1m 26.76n 0m 26.77n 1m 26.78n 0m 26.79n 1m
+ 26.80n 0m 26.81n 1m 26.82n 0m 26.83n 1m 26.84n 0m 26.85n 1m 26.86n 0m 26.87n 1m 26.88n 0m 26.89n 1m
+ 26.90n 0m 26.91n 1m 26.92n 0m 26.93n 1m 26.94n 0m 26.95n 1m 26.96n 0m 26.97n 1m 26.98n 0m 26.99n 1m
+ 27.00n 0m 27.01n 1m 27.02n 0m 27.03n 1m 27.04n 0m 27.05n 1m 27.06n 0m 27.07n 1m 27.08n 0m 27.09n 1m
+ 27.10n 0m 27.11n 1m 27.12n 0m 27.13n 1m 27.14n 0m 27.15n 1m 27.16n 0m 27.17n 1m 27.18n 0m 27.19n 1m
+ 27.20n 0m 27.21n 1m 27.22n 0m 27.23n 1m 27.24n 0m 27.25n 1m 27.26n 0m 27.27n 1m 27.28n 0m 27.29n 1m
+ 27.30n 0m 27.31n 1m 27.32n 0m 27.33n 1m 27.34n 0m 27.35n 1m 27.36n 0m 27.37n 1m 27.38n 0m 27.39n 1m
+ 27.40n 0m 27.41n 1m 27.42n 0m 27.43n 1m 27.44n 0m 27.45n 1m 27.46n 0m 27.47n 1m 27.48n 0m 27.49n 1m
+ 27.50n 0m 27.51n 1m 27.52n 0m 27.53n 1m 27.54n 0m 27.55n 1m 27.56n 0m 27.57n 1m 27.58n 0m 27.59n 1m
+ 27.60n 0m 27.61n 1m 27.62n 0m 27.63n 1m 27.64n 0m 27.65n 1m 27.66n 0m 27.67n 1m 27.68n 0m 27.69n 1m
+ 27.70n 0m 27.71n 1m 27.72n 0m 27.73n 1m 27.74n 0m 27.75n 1m 27.76n 0m 27.77n 1m 27.78n 0m 27.79n 1m
+ 27.80n 0m)
rgrid grid 0 1k

* CASES
xlag ref_source fb_lag hold_off vcm vbp vbpc vbn vbnc vdd 0 pfd_pump_case
xlead ref_source fb_lead hold_off vcm vbp vbpc vbn vbnc vdd 0 pfd_pump_case
xlag300 ref_source fb_lag300 hold_off vdd 0 pfd_case
xlead300 ref_source fb_lead300 hold_off vdd 0 pfd_case
xzero ref_source fb_zero hold_off vcm vbp vbpc vbn vbnc vdd 0 pfd_pump_case
xhold ref_source fb_lag hold_on vdd 0 pfd_case
xramp_lag_low ref_source fb_ramp_lag_low hold_off vdd 0 pfd_case
xramp_lag_high ref_source fb_ramp_lag_high hold_off vdd 0 pfd_case
xramp_lead_low ref_source fb_ramp_lead_low hold_off vdd 0 pfd_case
xramp_lead_high ref_source fb_ramp_lead_high hold_off vdd 0 pfd_case

.save v(vdd) v(xzero.up) v(xzero.upb) v(xzero.dn) v(xzero.dnb) v(xlag.up) v(xlag.upb) v(xlag.dn) v(xlag.dnb)
+ v(xlead.up) v(xlead.upb) v(xlead.dn) v(xlead.dnb) v(xhold.up) v(xhold.dn) v(xlag.lockwin) v(xlead.lockwin)
+ v(xlag300.lockwin) v(xlead300.lockwin) v(xramp_lag_low.xdetector.first)
+ v(xramp_lag_high.xdetector.first) v(xramp_lead_low.xdetector.first) v(xramp_lead_high.xdetector.first)
.options method=trap klu
.tran 10p 76n 0 100p

.control
run

* PULSE WIDTHS
* Every edge is taken in the cycle of the reference edge at 26 ns, counted from 24.5 ns.
let mid = 0.5 * v(vdd)[0]
meas tran up_zero_s trig v(xzero.up) val=$&mid td=24.5n rise=1 targ v(xzero.up) val=$&mid td=24.5n fall=1
meas tran dn_zero_s trig v(xzero.dn) val=$&mid td=24.5n rise=1 targ v(xzero.dn) val=$&mid td=24.5n fall=1
meas tran reset_lag_s trig v(xlag.dn) val=$&mid td=24.5n rise=1 targ v(xlag.dn) val=$&mid td=24.5n fall=1
meas tran reset_lead_s trig v(xlead.up) val=$&mid td=24.5n rise=1 targ v(xlead.up) val=$&mid td=24.5n fall=1
let up_width_ps = 1e12 * up_zero_s
let dn_width_ps = 1e12 * dn_zero_s
let reset_delay_ps = 1e12 * max(reset_lag_s, reset_lead_s)

let up_skew_ps = 0
let dn_skew_ps = 0

* TRUE AND COMPLEMENT CROSSINGS
* Each case gives a rising and a falling edge of both outputs, alone (lag, lead)
* and overlapping (zero).
foreach case xzero xlag xlead
  meas tran up_rise_{$case} when v({$case}.up)=$&mid td=24.5n rise=1
  meas tran upb_fall_{$case} when v({$case}.upb)=$&mid td=24.5n fall=1
  meas tran up_fall_{$case} when v({$case}.up)=$&mid td=24.5n fall=1
  meas tran upb_rise_{$case} when v({$case}.upb)=$&mid td=24.5n rise=1
  meas tran dn_rise_{$case} when v({$case}.dn)=$&mid td=24.5n rise=1
  meas tran dnb_fall_{$case} when v({$case}.dnb)=$&mid td=24.5n fall=1
  meas tran dn_fall_{$case} when v({$case}.dn)=$&mid td=24.5n fall=1
  meas tran dnb_rise_{$case} when v({$case}.dnb)=$&mid td=24.5n rise=1
  let up_on = 1e12 * abs(upb_fall_{$case} - up_rise_{$case})
  let up_off = 1e12 * abs(upb_rise_{$case} - up_fall_{$case})
  let dn_on = 1e12 * abs(dnb_fall_{$case} - dn_rise_{$case})
  let dn_off = 1e12 * abs(dnb_rise_{$case} - dn_fall_{$case})
  if up_on > up_skew_ps
    let up_skew_ps = up_on
  end
  if up_off > up_skew_ps
    let up_skew_ps = up_off
  end
  if dn_on > dn_skew_ps
    let dn_skew_ps = dn_on
  end
  if dn_off > dn_skew_ps
    let dn_skew_ps = dn_off
  end
end
let complement_skew_ps = up_skew_ps
if dn_skew_ps > up_skew_ps
  let complement_skew_ps = dn_skew_ps
end

* PULSES IN HOLD
let points = length(time)
let up_high = v(xhold.up) gt mid
let dn_high = v(xhold.dn) gt mid
let up_steps = abs(up_high[1,points-1] - up_high[0,points-2])
let dn_steps = abs(dn_high[1,points-1] - dn_high[0,points-2])
let hold_pulses = mean(up_steps + dn_steps) * (points - 1) / 2

echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
echo "reset_delay_ps = $&reset_delay_ps"
echo "up_skew_ps = $&up_skew_ps"
echo "dn_skew_ps = $&dn_skew_ps"
echo "complement_skew_ps = $&complement_skew_ps"
echo "hold_pulses = $&hold_pulses"

* LOCK WINDOW SAMPLES
* lockwin is read 1.5 ns after each reference edge from the fourth to the tenth, and
* the first capture flip-flop one cycle later gives each ramp cycle's decision.
linearize v(vdd) v(xlag.lockwin) v(xlead.lockwin) v(xlag300.lockwin) v(xlead300.lockwin) v(xramp_lag_low.xdetector.first) v(xramp_lag_high.xdetector.first) v(xramp_lead_low.xdetector.first) v(xramp_lead_high.xdetector.first)
let mid = 0.5 * v(vdd)[0]
let step = time[1] - time[0]
let lockwin_miss_lag = 0
let lockwin_miss_lead = 0
let lockwin_false_300 = 0
let cycle = 3
while cycle < 10
  let index = floor((2.025n + cycle * 8n + 1.5n - time[0]) / step + 0.5)
  let lockwin_miss_lag = lockwin_miss_lag + (v(xlag.lockwin)[index] lt mid)
  let lockwin_miss_lead = lockwin_miss_lead + (v(xlead.lockwin)[index] lt mid)
  let lockwin_false_300 = lockwin_false_300 + (v(xlag300.lockwin)[index] gt mid) + (v(xlead300.lockwin)[index] gt mid)
  let cycle = cycle + 1
end

* THRESHOLD FROM THE RAMPS
* Step k of the joined ramp has a phase error of 220 ps + 25 ps * k, from cycle k
* of the low ramp up to step 8 and from cycle k - 7 of the high ramp after it. The
* threshold is taken halfway between the last narrow and the first wide step, from step 2.
let lag_first = 0
let lead_first = 0
let lag_order = 0
let lead_order = 0
let ramp_step = 2
while ramp_step < 16
  if ramp_step < 9
    let index = floor((2.025n + (ramp_step + 1) * 8n + 1.5n - time[0]) / step + 0.5)
    let lag_wide = v(xramp_lag_low.xdetector.first)[index] gt mid
    let lead_wide = v(xramp_lead_low.xdetector.first)[index] gt mid
  else
    let index = floor((2.025n + (ramp_step - 6) * 8n + 1.5n - time[0]) / step + 0.5)
    let lag_wide = v(xramp_lag_high.xdetector.first)[index] gt mid
    let lead_wide = v(xramp_lead_high.xdetector.first)[index] gt mid
  end
  if lag_first = 0
    if lag_wide
      let lag_first = ramp_step
    end
  else
    let lag_order = lag_order + (1 - lag_wide)
  end
  if lead_first = 0
    if lead_wide
      let lead_first = ramp_step
    end
  else
    let lead_order = lead_order + (1 - lead_wide)
  end
  let ramp_step = ramp_step + 1
end

echo "lockwin_miss_lead = $&lockwin_miss_lead"
echo "lockwin_miss_lag = $&lockwin_miss_lag"
echo "lockwin_false_300 = $&lockwin_false_300"

* A ramp that never turns wide, turns wide in its first counted step or
* turns back to narrow gives no threshold, and the figures are left out.
if (lag_first > 2) & (lead_first > 2) & (lag_order = 0) & (lead_order = 0)
  let threshold_lag_ps = 220 + 25 * (lag_first - 0.5)
  let threshold_lead_ps = 220 + 25 * (lead_first - 0.5)
  let threshold_ps = (threshold_lag_ps + threshold_lead_ps) / 2
  echo "threshold_ps = $&threshold_ps"
  echo "threshold_lag_ps = $&threshold_lag_ps"
  echo "threshold_lead_ps = $&threshold_lead_ps"
else
  echo "threshold sweep did not bracket the decision"
end
.endc
.end
