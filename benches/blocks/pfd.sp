pfd block bench

vsupply vdd 0 {vdd}

* DETECTOR WITH ITS LOADS
.subckt pfd_case ref_source fb_source hold vdd vss
rref ref_source ref 100
rfb fb_source fb 100
xdetector ref fb hold up upb dn dnb lockwin vdd vss pfd
xload_up up vdd vss switch_load
xload_upb upb vdd vss switch_load
xload_dn dn vdd vss switch_load
xload_dnb dnb vdd vss switch_load
xlogic_n lockwin_sink lockwin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic input
xlogic_p lockwin_sink lockwin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic input
clockwin lockwin vss 10f $ wire load estimate, pfd to logic
.ends pfd_case

* Five pump slices hang on every output, about 30 fF of switch gates in all.
.subckt switch_load node vdd vss
xgate_n vss node vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ nfet switch gates
xgate_p vdd node vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pfet switch gates
cwire node vss 5f $ wire load estimate, pfd to pumps
.ends switch_load

* STIMULUS
vref ref_source 0 pulse(0 {vdd} 2n 50p 50p 3.95n 8n)
vfb_lag fb_lag 0 pulse(0 {vdd} 3n 50p 50p 3.95n 8n)
vfb_lead fb_lead 0 pulse(0 {vdd} 1n 50p 50p 3.95n 8n)
vfb_lag300 fb_lag300 0 pulse(0 {vdd} 2.3n 50p 50p 3.95n 8n)
vfb_lead300 fb_lead300 0 pulse(0 {vdd} 1.7n 50p 50p 3.95n 8n)
vfb_zero fb_zero 0 pulse(0 {vdd} 2n 50p 50p 3.95n 8n)
* The ramps move fb by 25 ps a cycle to find the lock window threshold.
vfb_ramp_lag fb_ramp_lag 0 pulse(0 {vdd} 2.22n 50p 50p 3.95n 8.025n)
vfb_ramp_lead fb_ramp_lead 0 pulse(0 {vdd} 1.78n 50p 50p 3.95n 7.975n)
vhold_off hold_off 0 0
vhold_on hold_on 0 {vdd}

* CASES
xlag ref_source fb_lag hold_off vdd 0 pfd_case
xlead ref_source fb_lead hold_off vdd 0 pfd_case
xlag300 ref_source fb_lag300 hold_off vdd 0 pfd_case
xlead300 ref_source fb_lead300 hold_off vdd 0 pfd_case
xzero ref_source fb_zero hold_off vdd 0 pfd_case
xhold ref_source fb_lag hold_on vdd 0 pfd_case
xramp_lag ref_source fb_ramp_lag hold_off vdd 0 pfd_case
xramp_lead ref_source fb_ramp_lead hold_off vdd 0 pfd_case

.options method=trap
.tran 10p 140n

.control
run

* PULSE WIDTHS
let mid = 0.5 * v(vdd)[0]
meas tran up_zero_s trig v(xzero.up) val=$&mid rise=4 targ v(xzero.up) val=$&mid fall=4
meas tran dn_zero_s trig v(xzero.dn) val=$&mid rise=4 targ v(xzero.dn) val=$&mid fall=4
meas tran reset_lag_s trig v(xlag.dn) val=$&mid rise=4 targ v(xlag.dn) val=$&mid fall=4
meas tran reset_lead_s trig v(xlead.up) val=$&mid rise=4 targ v(xlead.up) val=$&mid fall=4
meas tran up_on_s when v(xzero.up)=$&mid rise=4
meas tran upb_on_s when v(xzero.upb)=$&mid fall=4
meas tran up_off_s when v(xzero.up)=$&mid fall=4
meas tran upb_off_s when v(xzero.upb)=$&mid rise=4
meas tran dn_on_s when v(xzero.dn)=$&mid rise=4
meas tran dnb_on_s when v(xzero.dnb)=$&mid fall=4
meas tran dn_off_s when v(xzero.dn)=$&mid fall=4
meas tran dnb_off_s when v(xzero.dnb)=$&mid rise=4
let up_width_ps = 1e12 * up_zero_s
let dn_width_ps = 1e12 * dn_zero_s
let reset_delay_ps = 1e12 * max(reset_lag_s, reset_lead_s)
let up_skew = max(abs(up_on_s - upb_on_s), abs(up_off_s - upb_off_s))
let dn_skew = max(abs(dn_on_s - dnb_on_s), abs(dn_off_s - dnb_off_s))
let complement_skew_ps = 1e12 * max(up_skew, dn_skew)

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
echo "complement_skew_ps = $&complement_skew_ps"
echo "hold_pulses = $&hold_pulses"

* LOCK WINDOW SAMPLES
* lockwin is read 1.5 ns after each reference edge from the fourth on, and
* the first capture flip-flop one cycle later gives each ramp cycle's decision.
linearize v(vdd) v(xlag.lockwin) v(xlead.lockwin) v(xlag300.lockwin) v(xlead300.lockwin) v(xramp_lag.xdetector.first) v(xramp_lead.xdetector.first)
let mid = 0.5 * v(vdd)[0]
let step = time[1] - time[0]
let lockwin_miss_lag = 0
let lockwin_miss_lead = 0
let lockwin_false_300 = 0
let cycle = 3
while cycle < 17
  let index = floor((2.025n + cycle * 8n + 1.5n - time[0]) / step + 0.5)
  let lockwin_miss_lag = lockwin_miss_lag + (v(xlag.lockwin)[index] lt mid)
  let lockwin_miss_lead = lockwin_miss_lead + (v(xlead.lockwin)[index] lt mid)
  let lockwin_false_300 = lockwin_false_300 + (v(xlag300.lockwin)[index] gt mid) + (v(xlead300.lockwin)[index] gt mid)
  let cycle = cycle + 1
end

* THRESHOLD FROM THE RAMPS
* Cycle k of a ramp has a phase error of 220 ps + 25 ps * k. The threshold is
* taken halfway between the last narrow and the first wide cycle, from cycle 2.
let lag_first = 0
let lead_first = 0
let lag_order = 0
let lead_order = 0
let cycle = 2
while cycle < 16
  let index = floor((2.025n + (cycle + 1) * 8n + 1.5n - time[0]) / step + 0.5)
  let lag_wide = v(xramp_lag.xdetector.first)[index] gt mid
  let lead_wide = v(xramp_lead.xdetector.first)[index] gt mid
  if lag_first = 0
    if lag_wide
      let lag_first = cycle
    end
  else
    let lag_order = lag_order + (1 - lag_wide)
  end
  if lead_first = 0
    if lead_wide
      let lead_first = cycle
    end
  else
    let lead_order = lead_order + (1 - lead_wide)
  end
  let cycle = cycle + 1
end

echo "lockwin_miss_lead = $&lockwin_miss_lead"
echo "lockwin_miss_lag = $&lockwin_miss_lag"
echo "lockwin_false_300 = $&lockwin_false_300"

* A ramp that never turns wide, turns wide in its first counted cycle or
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
