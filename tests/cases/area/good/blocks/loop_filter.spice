.subckt loop_filter main aux vcm hold vctrl ibias pd vdd vss
xamp aux main out ibias pd vdd vss opamp
xc2a main out sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ half of C2
xc2b out main sky130_fd_pr__cap_mim_m3_1
+ w=20 l=20
xr1 aux vcm vss sky130_fd_pr__res_high_po w=1 l=64
xc1 aux vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* xc9 aux vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xr4 out vctrl vss sky130_fd_pr__res_high_po w=1 l=14.3
xc4 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
cwout vctrl vss 30f
.ends loop_filter
