.subckt opamp inp inn out ibias pd vdd vss
xrz fy zc vss sky130_fd_pr__res_high_po w=1 l=2
xcc out zc sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ compensation
.ends opamp
