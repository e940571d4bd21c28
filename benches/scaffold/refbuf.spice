.subckt refbuf in out ref_clk pd vdd vss
bshape shape vss v = 0.5*(1+tanh(12*(v(in,vss)/v(vdd,vss)-0.5)))
bout outi vss v = v(vdd,vss)*v(shape)*(1-min(max(v(pd,vss)/v(vdd,vss),0),1))
rout outi out 500
cout out vss 40f $ with rout, an edge of about 45 ps
bclk clki vss v = v(vdd,vss)*v(shape)
rclk clki ref_clk 500
cclk ref_clk vss 40f
.ends refbuf
