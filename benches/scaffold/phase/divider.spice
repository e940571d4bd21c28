.subckt divider inp inn rst clk2g clk1g tap32 tap64 ibias pd vdd vss
rdiode ibias vss 30k $ diode-like 0.6 V at 20 uA

* HOLD
bhold hold vss v = max(min(max(v(rst,vss)/v(vdd,vss),0),1), min(max(v(pd,vss)/v(vdd,vss),0),1))

* TAPS FROM THE PHASE
* tap32 rises where the count of its cycles, phase_count0 at time zero, reaches
* a whole number, and phase_edge sets its 20 to 80% edge. rst holds both taps
* high, as it sets the TSPC stages, and they stay high up to count 0.25 (tap64
* to 0.5), so the first rise after release is count 1, as in the transistor chain.
bcount count vss v = {phase_count0} + {phase_f0}*time/32 + v(inp,inn)/32
b32 tap32 vss v = v(vdd,vss)*(v(hold,vss) + (1-v(hold,vss))*0.5*(1+tanh({phase_edge}*sin(2*pi*max(v(count,vss),0.25)))))
b64 tap64 vss v = v(vdd,vss)*(v(hold,vss) + (1-v(hold,vss))*0.5*(1+tanh(2*{phase_edge}*sin(pi*max(v(count,vss),0.5)))))

* PRESCALER OUTPUTS
* Only the output buffer reads them, and its stand-in ignores them.
rclk2g clk2g vss 1k
rclk1g clk1g vss 1k
.ends divider
