.subckt loop_filter main aux vcm hold vctrl ibias pd vdd vss

* ADDER
xamp aux main out ibias pd vdd vss opamp

* INTEGRATOR
xc2a main out sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ two units
xc2b out main sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xmhold out hold main vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* PROPORTIONAL PATH
xr1 aux vcm vss sky130_fd_pr__res_high_po w=1
+ l=64
xc1 aux vss sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85

* OUTPUT POLE
xr4 out vctrl vss sky130_fd_pr__res_high_po w=1 l=14.3
xc4 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
cwout vctrl vss 30f $ wire load estimate
.ends loop_filter
