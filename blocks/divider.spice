.subckt divider inp inn rst clk2g clk1g tap32 tap64 ibias pd vdd vss

* PRESCALER
xscl inp inn clk2g clk2gb ibias pd vdd vss scl_div2

* TSPC CHAIN
* rst holds every stage with out high, so the first rising clk2g edge after release starts the count.
xdiv4 clk2g rst clk1g div4b vdd vss tspc_div2
xdiv8 clk1g rst div8 div8b vdd vss tspc_div2
xdiv16 div8 rst div16 div16b vdd vss tspc_div2
xout div16 rst tap32 tap64 vdd vss divider_output

* WIRE LOADS
cw2g clk2g vss 3f $ wire load estimate, prescaler to first stage
cw8 div8 vss 2f $ wire load estimate, abutted stages
cw16 div16 vss 2f $ wire load estimate, abutted stages

.ends divider
