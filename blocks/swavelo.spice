.subckt swavelo vdd vss ref_in rst_n clk_out cfg_clk reg_addr2 reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0 reg_we
+ reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0 lock cal_fail

* ANALOG TOP
xanalog ref_in hold div_rst pd band3 band2 band1 band0 trim2 trim1 trim0 sel1 sel0 out_en
+ clk_out ref_clk tap32 tap64 lockwin vdd vss swavelo_analog

* LOGIC
* The hardened logic, converted from its gate-level netlist by flow/netlist_spice.py.
xlogic ref_clk rst_n tap64 lockwin reg_addr2 reg_addr1 reg_addr0
+ reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0 reg_we
+ cfg_clk hold div_rst band3 band2 band1 band0 trim2 trim1 trim0 sel1 sel0 out_en pd
+ reg_rdata7 reg_rdata6 reg_rdata5 reg_rdata4 reg_rdata3 reg_rdata2 reg_rdata1 reg_rdata0 lock cal_fail
+ vdd vss swavelo_logic

.ends swavelo
