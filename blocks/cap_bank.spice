.subckt cap_bank a b band3 band2 band1 band0 vdd vss

* BIT 3
xmip3 gate3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
xmin3 gate3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static inverter
xmbp3 bias3 gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
xmbn3 bias3 gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static inverter
xca3_0 a pa3 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xca3_1 a pa3 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xca3_2 a pa3 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xca3_3 a pa3 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xca3_4 a pa3 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xca3_5 a pa3 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xca3_6 a pa3 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xca3_7 a pa3 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xcb3_0 b pb3 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xcb3_1 b pb3 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xcb3_2 b pb3 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xcb3_3 b pb3 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xcb3_4 b pb3 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xcb3_5 b pb3 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xcb3_6 b pb3 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xcb3_7 b pb3 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xmsw3 pa3 gate3 pb3 vss sky130_fd_pr__nfet_01v8 w=68 l=0.15 nf=16 ad=9.86 as=11.09 pd=72.64 ps=81.72 $ Q of 40 at 4 GHz
xrpa3 pa3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrpb3 pb3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=40

* BIT 2
xmip2 gate2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
xmin2 gate2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static inverter
xmbp2 bias2 gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
xmbn2 bias2 gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static inverter
xca2_0 a pa2 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xca2_1 a pa2 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xca2_2 a pa2 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xca2_3 a pa2 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xcb2_0 b pb2 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xcb2_1 b pb2 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xcb2_2 b pb2 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xcb2_3 b pb2 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xmsw2 pa2 gate2 pb2 vss sky130_fd_pr__nfet_01v8 w=34 l=0.15 nf=8 ad=4.93 as=6.162 pd=36.32 ps=45.4 $ Q of 40 at 4 GHz
xrpa2 pa2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrpb2 pb2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=40

* BIT 1
xmip1 gate1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
xmin1 gate1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static inverter
xmbp1 bias1 gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
xmbn1 bias1 gate1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static inverter
xca1_0 a pa1 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xca1_1 a pa1 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xcb1_0 b pb1 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xcb1_1 b pb1 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xmsw1 pa1 gate1 pb1 vss sky130_fd_pr__nfet_01v8 w=17 l=0.15 nf=4 ad=2.465 as=3.697 pd=18.16 ps=27.24 $ Q of 40 at 4 GHz
xrpa1 pa1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrpb1 pb1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=40

* BIT 0
xmip0 gate0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
xmin0 gate0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static inverter
xmbp0 bias0 gate0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
xmbn0 bias0 gate0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static inverter
xca0_0 a pa0 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xcb0_0 b pb0 sky130_fd_pr__cap_mim_m3_1 w=5.8 l=5.8
xmsw0 pa0 gate0 pb0 vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 nf=2 ad=1.232 as=2.465 pd=9.08 ps=18.16 $ Q of 40 at 4 GHz
xrpa0 pa0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrpb0 pb0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=40

* FIXED PART
xcfix0 a b sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
.ends cap_bank
