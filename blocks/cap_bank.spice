.subckt cap_bank a b band3 band2 band1 band0 vdd vss

* A band bit of 1 takes its units out, so the frequency rises with the code.
* The 6.1x6.1 unit sets a band step of about 1.0% at tt, small enough for the
* varactor's settled reach of 1.2 steps on each side of VCM at every corner.
* Each switch node is biased from the bit through 40 kohm, to 0 V when the
* switch is on and to vdd when it is off, which keeps the off junctions reversed.

* BIT 3
xmgp3 gate3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch gate inverter, static
xmgn3 gate3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch gate inverter, static
xmbp3 bias3 gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ node bias inverter, static
xmbn3 bias3 gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ node bias inverter, static
xca3_0 a pa3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xca3_1 a pa3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xca3_2 a pa3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xca3_3 a pa3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xca3_4 a pa3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xca3_5 a pa3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xca3_6 a pa3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xca3_7 a pa3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xcb3_0 b pb3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xcb3_1 b pb3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xcb3_2 b pb3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xcb3_3 b pb3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xcb3_4 b pb3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xcb3_5 b pb3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xcb3_6 b pb3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xcb3_7 b pb3 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xmsw3 pa3 gate3 pb3 vss sky130_fd_pr__nfet_01v8 w=448 l=0.15 nf=56 ad=64.96 as=67.28 pd=464.2 ps=480.8 $ 8x the bit 0 switch
xrpa3 pa3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrpb3 pb3 bias3 vss sky130_fd_pr__res_high_po w=0.35 l=40

* BIT 2
xmgp2 gate2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch gate inverter, static
xmgn2 gate2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch gate inverter, static
xmbp2 bias2 gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ node bias inverter, static
xmbn2 bias2 gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ node bias inverter, static
xca2_0 a pa2 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xca2_1 a pa2 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xca2_2 a pa2 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xca2_3 a pa2 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xcb2_0 b pb2 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xcb2_1 b pb2 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xcb2_2 b pb2 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xcb2_3 b pb2 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xmsw2 pa2 gate2 pb2 vss sky130_fd_pr__nfet_01v8 w=224 l=0.15 nf=28 ad=32.48 as=34.8 pd=232.1 ps=248.7 $ 4x the bit 0 switch
xrpa2 pa2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrpb2 pb2 bias2 vss sky130_fd_pr__res_high_po w=0.35 l=40

* BIT 1
xmgp1 gate1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch gate inverter, static
xmgn1 gate1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch gate inverter, static
xmbp1 bias1 gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ node bias inverter, static
xmbn1 bias1 gate1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ node bias inverter, static
xca1_0 a pa1 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xca1_1 a pa1 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xcb1_0 b pb1 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xcb1_1 b pb1 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xmsw1 pa1 gate1 pb1 vss sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=14 ad=16.24 as=18.56 pd=116.1 ps=132.6 $ 2x the bit 0 switch
xrpa1 pa1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrpb1 pb1 bias1 vss sky130_fd_pr__res_high_po w=0.35 l=40

* BIT 0
xmgp0 gate0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch gate inverter, static
xmgn0 gate0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch gate inverter, static
xmbp0 bias0 gate0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ node bias inverter, static
xmbn0 bias0 gate0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ node bias inverter, static
xca0_0 a pa0 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xcb0_0 b pb0 sky130_fd_pr__cap_mim_m3_1 w=6.1 l=6.1
xmsw0 pa0 gate0 pb0 vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=7 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ switch Q above 40 at 4 GHz at ss_hot
xrpa0 pa0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrpb0 pb0 bias0 vss sky130_fd_pr__res_high_po w=0.35 l=40

* FIXED PART
* Sets the band 8 centre near 4.0 GHz at tt. Changing it moves every band.
xcfix0 a b sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3
.ends cap_bank
