.subckt opamp inp inn out ibias pd vdd vss
rdiode ibias vss 30k $ diode-like 0.6 V at 20 uA
cinp inp vss 50f
cinn inn vss 50f

* SINGLE-POLE STAGE
* The output node is the only state, so an .ic on out sets the op-amp fully.
* The transconductance saturates at the 0.4 mA supply current, and soft
* rails 0.3 V inside the supplies keep the output from winding up.
bon on vss v = 1-min(max(v(pd,vss)/v(vdd,vss),0),1)
bgm vss out i = 0.4m*tanh(4m*(v(inp,vss)-v(inn,vss))/0.4m)*v(on)
rload out mid 750k $ 3000 of dc gain with gm = 4 mS
bmid mid vss v = 0.5*v(vdd,vss)
cload out vss 1p
brail out vss i = 10m*(max(v(out,vss)-v(vdd,vss)+0.3,0) - max(0.3-v(out,vss),0))
.ends opamp
