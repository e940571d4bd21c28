current_design swavelo_logic

set ref_period 7.8
set tap_period 13.3
set crossing_ns 7.8

# CLOCKS
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name tap64 -period $tap_period [get_ports tap64]

# The logic clock starts at the divider's own register, whose output also
# leaves the block as cfg_clk.
set divider_output [get_pins -of_objects [get_cells divider.cfg_clk*] -filter "direction == output"]
create_generated_clock -name cfg_clk -source [get_ports ref_clk] -divide_by 2 $divider_output

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set data_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set data_outputs [get_ports {hold div_rst band[*] trim[*] sel[*] out_en pd reg_rdata[*] lock cal_fail}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# The register port runs on cfg_clk, which leaves the block beside its data.
set_input_delay -clock cfg_clk -max 4.0 $data_inputs
set_input_delay -clock cfg_clk -min 0.0 $data_inputs
set_output_delay -clock cfg_clk -max 4.0 $data_outputs
set_output_delay -clock cfg_clk -min 0.0 $data_outputs

# lockwin changes only after the falling reference edge and is sampled on the
# next rising edge of cfg_clk without a synchroniser.
set_input_delay -clock ref_clk -clock_fall -max 1.5 [get_ports lockwin]
set_input_delay -clock ref_clk -clock_fall -min 0.0 [get_ports lockwin]

# CROSSINGS
# tap64 is asynchronous to the reference. Single bits cross through two-flop
# synchronisers, and the count is held steady while it is read, so each
# crossing keeps a bound of one reference period and no hold check.
set reference_clocks [get_clocks {ref_clk cfg_clk}]
set_max_delay $crossing_ns -ignore_clock_latency -from $reference_clocks -to [get_clocks tap64]
set_max_delay $crossing_ns -ignore_clock_latency -from [get_clocks tap64] -to $reference_clocks
set_false_path -hold -from $reference_clocks -to [get_clocks tap64]
set_false_path -hold -from [get_clocks tap64] -to $reference_clocks

# The reset is asserted asynchronously and released through a synchroniser
# in each domain.
set_input_delay -clock ref_clk 0.0 [get_ports rst_n]
set_max_delay $crossing_ns -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
