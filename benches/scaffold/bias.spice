.subckt bias ib_cp ib_opamp ib_vco ib_div ib_out vcm pd vdd vss
bon on vss v = 1-min(max(v(pd,vss)/v(vdd,vss),0),1)
bcp vdd ib_cp i = 20u*v(on)
bopamp vdd ib_opamp i = 20u*v(on)
bvco vdd ib_vco i = 20u*v(on)
bdiv vdd ib_div i = 20u*v(on)
bout vdd ib_out i = 20u*v(on)
bvcm vcmi vss v = 0.5*v(vdd,vss)*v(on)
rvcm vcmi vcm 10
.ends bias
