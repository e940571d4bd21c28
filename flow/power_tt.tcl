# TYPICAL LIBRARY AND ROUTED DESIGN
read_liberty $::env(TT_LIB_FILE)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# ACTIVITY
# Every net that is not a clock makes 0.1 transitions per logic clock cycle
# (6.4e6 per second at 64 MHz), and the clocks run at their constrained rates.
# The rate is given as a density per ns. The generated clock's period reads
# zero until it is updated, and -activity against it gave NaN.
sta::update_generated_clks
set density [expr {0.1 / [get_property [get_clocks cfg_clk] period]}]
set_power_activity -global -density $density

set power_report [file join $::env(REPORTS_DIR) 6_power_tt.rpt]
set report [open $power_report w]
puts $report [format "activity %.5f per ns on every net that is not a clock" $density]
close $report
report_power -digits 6 >> $power_report

# GATE NETLIST
# Tap, decap and fill cells stay in, with every power pin, because the layout holds them.
write_verilog -include_pwr_gnd $::env(NETLIST)
