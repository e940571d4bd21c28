.subckt divider inp inn rst clk2g clk1g tap32 tap64 ibias pd vdd vss
rdiode ibias vss 30k $ diode-like 0.6 V at 20 uA

* INPUT BRIDGES
bclock clock vss v = 0.5*(1+tanh(20*(v(inp,vss)-v(inn,vss))))
bhold hold vss v = max(min(v(rst,vss)/v(vdd,vss),1), min(v(pd,vss)/v(vdd,vss),1))
bstop stop vss v = min(v(pd,vss)/v(vdd,vss),1)
ain [clock hold stop] [dclock dhold dstop] div_adc

* TOGGLE CHAIN
* The SCL stage runs through rst. Each TSPC stage is set high by rst and
* toggles on the rising edge of the stage before, so tap32 first rises 32
* input cycles after rst falls.
ahigh dhigh div_pullup
ascl dhigh dclock null dstop d2g null div_scl
a1g dhigh d2g dhold null d1g null div_tspc
a500m dhigh d1g dhold null d500m null div_tspc
a250m dhigh d500m dhold null d250m null div_tspc
a125m dhigh d250m dhold null d125m null div_tspc
a62m dhigh d125m dhold null d62m null div_tspc

* OUTPUT BRIDGES
aout [d2g d1g d125m d62m] [a2g a1g a125m a62m] div_dac
b2g clk2g vss v = v(vdd,vss)*v(a2g)
b1g clk1g vss v = v(vdd,vss)*v(a1g)
b125m t32 vss v = v(vdd,vss)*v(a125m)
b62m t64 vss v = v(vdd,vss)*v(a62m)
r125m t32 tap32 100
r62m t64 tap64 100

.model div_adc adc_bridge (in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model div_dac dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
.model div_pullup d_pullup (load=0)
.model div_scl d_tff (ic=0 clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p)
.model div_tspc d_tff (ic=1 clk_delay=40p set_delay=40p reset_delay=40p rise_delay=1p fall_delay=1p)
.ends divider
