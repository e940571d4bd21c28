refbuf block bench

vsupply vdd 0 {vdd}

* STIMULUS
vref ref_source 0 pulse(0 {vdd} 1n 200p 200p 3.8n 8n)
rref ref_source ref_in 100
vpd pd 0 pwl(0 0 35n 0 35.1n {vdd} 67n {vdd} 67.1n 0)
vfb fb_source 0 pulse(0 {vdd} 1.3n 50p 50p 3.95n 8n)
rfb fb_source fb 100

* DEVICE UNDER TEST
xbuffer ref_in out ref_clk pd vdd 0 refbuf

* LOADS
xdetector out fb 0 up upb dn dnb lockwin vdd 0 pfd
cout out 0 20f $ wire load estimate, refbuf to PFD
xclock_n ref_clk_sink ref_clk 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ logic clock buffer input
xclock_p ref_clk_sink ref_clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ logic clock buffer input
cclock ref_clk 0 40f $ wire load estimate, refbuf to the logic clock tree

.options method=trap
.tran 10p 75n

.control
run

* EDGES AND DELAYS
let low = 0.2 * v(vdd)[0]
let mid = 0.5 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]
meas tran rise_edge trig v(out) val=$&low rise=3 targ v(out) val=$&high rise=3
meas tran fall_edge trig v(out) val=$&high fall=3 targ v(out) val=$&low fall=3
meas tran out_delay trig v(ref_in) val=$&mid rise=3 targ v(out) val=$&mid rise=3
meas tran clock_delay trig v(ref_in) val=$&mid rise=3 targ v(ref_clk) val=$&mid rise=3
meas tran out_fall_delay trig v(ref_in) val=$&mid fall=3 targ v(out) val=$&mid fall=3
meas tran clock_fall_delay trig v(ref_in) val=$&mid fall=3 targ v(ref_clk) val=$&mid fall=3
let edge_ps = 1e12 * max(rise_edge, fall_edge)
let delay_ps = 1e12 * out_delay
let ref_clk_delay_ps = 1e12 * clock_delay
let fall_delay_ps = 1e12 * out_fall_delay
let ref_clk_fall_delay_ps = 1e12 * clock_fall_delay

* EDGE COUNTS WHILE PD IS HIGH
* The window opens and closes while ref_in is low, so that it adds no edges of its own.
let window = (time gt 38n) and (time lt 64n)
let points = length(time)
let out_high = (v(out) gt mid) * window
let clock_high = (v(ref_clk) gt mid) * window
let in_high = (v(ref_in) gt mid) * window
let out_steps = abs(out_high[1,points-1] - out_high[0,points-2])
let clock_steps = abs(clock_high[1,points-1] - clock_high[0,points-2])
let in_steps = abs(in_high[1,points-1] - in_high[0,points-2])
let pd_out_toggles = mean(out_steps) * (points - 1)
let pd_ref_clk_toggles = mean(clock_steps) * (points - 1)
let pd_in_edges = mean(in_steps) * (points - 1)
let pd_ref_clk_missing = abs(pd_in_edges - pd_ref_clk_toggles)

echo "edge_ps = $&edge_ps"
echo "delay_ps = $&delay_ps"
echo "ref_clk_delay_ps = $&ref_clk_delay_ps"
echo "fall_delay_ps = $&fall_delay_ps"
echo "ref_clk_fall_delay_ps = $&ref_clk_fall_delay_ps"
echo "pd_out_toggles = $&pd_out_toggles"
echo "pd_ref_clk_toggles = $&pd_ref_clk_toggles"
echo "pd_in_edges = $&pd_in_edges"
echo "pd_ref_clk_missing = $&pd_ref_clk_missing"
.endc
.end
