.subckt loop_filter main aux vcm hold vctrl ibias pd vdd vss

* ADDER
xamp aux main out ibias pd vdd vss opamp

* INTEGRATOR
xc2a main out sky130_fd_pr__cap_mim_m3_1 w=22.77 l=22.77 $ four units make C2 = 4.2 pF, zero at about fc / 6 with R1
xc2b main out sky130_fd_pr__cap_mim_m3_1 w=22.77 l=22.77
xc2c main out sky130_fd_pr__cap_mim_m3_1 w=22.77 l=22.77
xc2d main out sky130_fd_pr__cap_mim_m3_1 w=22.77 l=22.77
xmhold out hold main vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 4.8 k at ss_hot, so C2 empties in under 100 ns

* PROPORTIONAL PATH
xr1 aux vcm vss sky130_fd_pr__res_high_po w=1 l=65 $ 21.5 k at 0.9 V, the vcm buffer adds about 0.8 k to make R1 = 22.3 k for a 24 uA main slice
xc1 aux vss sky130_fd_pr__cap_mim_m3_1 w=14.85 l=14.85 $ C1 = 0.45 pF, pole near 8 fc

* OUTPUT POLE
xr4 out vctrl vss sky130_fd_pr__res_high_po w=1 l=14.3 $ R4 = 5 k
xc4 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ C4 = 1 pF

cwmain main vss 20f $ wire load estimate, pump outputs to the op-amp
cwaux aux vss 20f $ wire load estimate, pump outputs to R1 and C1
cwout vctrl vss 30f $ wire load estimate, run to the varactor

.ends loop_filter
