.subckt outbuf vcop vcon clk2g clk1g ref sel1 sel0 en out ibias pd vdd vss
rdiode ibias vss 30k $ diode-like 0.6 V at 20 uA

* INPUT SHAPING
bfull full vss v = 0.5*(1+tanh(20*(v(vcop,vss)-v(vcon,vss))))
bhalf half vss v = 0.5*(1+tanh(12*(v(clk2g,vss)/v(vdd,vss)-0.5)))
bquarter quarter vss v = 0.5*(1+tanh(12*(v(clk1g,vss)/v(vdd,vss)-0.5)))
bref refs vss v = 0.5*(1+tanh(12*(v(ref,vss)/v(vdd,vss)-0.5)))

* MUX AND DRIVER
* The select is static here, so the glitch-free switching of the real mux is
* not modelled.
bsel1 s1 vss v = u(v(sel1,vss)-0.5*v(vdd,vss))
bsel0 s0 vss v = u(v(sel0,vss)-0.5*v(vdd,vss))
bgate gate vss v = u(v(en,vss)-0.5*v(vdd,vss))*(1-u(v(pd,vss)-0.5*v(vdd,vss)))
bout outi vss v = v(vdd,vss)*v(gate)*((1-v(s1))*(1-v(s0))*v(full) + (1-v(s1))*v(s0)*v(half)
+ + v(s1)*(1-v(s0))*v(quarter) + v(s1)*v(s0)*v(refs))
rout outi out 50
.ends outbuf
