.subckt cp_bias ibias trim2 trim1 trim0 vcm vbp vbpc vbn vbnc dump pd vdd vss

* INPUT CURRENT
vsense ibias sensed 0
rdiode sensed vss 30k $ diode-like 0.6 V at 20 uA

* TRIM MIRROR
bcode code vss v = 4*u(v(trim2,vss)-0.5*v(vdd,vss)) + 2*u(v(trim1,vss)-0.5*v(vdd,vss)) + u(v(trim0,vss)-0.5*v(vdd,vss))
bon on vss v = 1-min(max(v(pd,vss)/v(vdd,vss),0),1)
bvbn vbn vss v = 0.5*0.70*pow(1.104, v(code,vss))*(i(vsense)/20u)*v(on) $ 0.5 V per 24 uA
bvbp vbp vss v = v(vdd,vss) - v(vbn,vss)
bvbnc vbnc vss v = 1.0*v(on)
bvbpc vbpc vss v = v(vdd,vss) - 1.0*v(on)

* DUMP BUFFER
bdump dumpi vss v = v(vcm,vss)
rdump dumpi dump 10
.ends cp_bias
