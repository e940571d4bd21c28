TSPC divide-by-2 toggle, reset and release

* SUPPLIES
vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* CLOCK AND RESET
* The clock edges are fixed at 0.3 ns + k * 0.4 ns, so rst falls 250 ps before the rise at 2.3 ns.
vck cks 0 pulse(0 {vdd} 0.3n 30p 30p 170p 400p)
rck cks clk 100
vrst rsts 0 pwl(0 {vdd} 2.02n {vdd} 2.07n 0)
rrst rsts rst 100

* DUT AND NEXT STAGE
xdut clk rst out outb vdut 0 tspc_div2
xnext out rst next nextb vdd 0 tspc_div2
cwire out 0 2f $ wire load estimate, abutted stages
cnext next 0 10f

.options method=trap
.control
tran 1p 10n 0 2p
let half = v(vdd)[0] / 2

meas tran trel when v(rst)=$&half fall=1
meas tran tclk when v(clk)=$&half rise=6
meas tran tout when v(out)=$&half fall=1
meas tran held min v(out) from=0.2n to=2n
meas tran t1 when v(out)=$&half rise=2
meas tran t2 when v(out)=$&half rise=8
meas tran idut avg i(vdut) from=3n to=9.5n

let period_ps = (t2 - t1) / 6 * 1e12
let release_margin_ps = (tclk - trel) * 1e12
let first_edge_ps = (tout - tclk) * 1e12
let current_ua = -idut * 1e6
echo "period_ps = $&period_ps"
echo "reset_out_min_v = $&held"
echo "release_margin_ps = $&release_margin_ps"
echo "first_edge_ps = $&first_edge_ps"
echo "current_ua = $&current_ua"
.endc
.end
