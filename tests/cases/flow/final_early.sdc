###############################################################################
# Created by write_sdc
###############################################################################
current_design swavelo_logic
create_clock -name ref_clk -period 7.8000 [get_ports {ref_clk}]
set_timing_derate -early 0.9600
set_timing_derate -late 1.0500
