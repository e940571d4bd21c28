.subckt opamp inp inn out ibias pd vdd vss
xrz fy zc vss sky130_fd_pr__res_high_po w=1 l=2
.ends opamp
