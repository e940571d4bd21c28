.subckt outbuf vcop vcon clk2g clk1g ref sel1 sel0 en out ibias pd vdd vss
rdiode ibias vss 30k $ diode-like 0.6 V at 20 uA

* The taps carry phase, not a clock, so the output stays low.
cref ref vss 5f $ mux input load on ref_clk, estimate
rout out vss 1k
.ends outbuf
