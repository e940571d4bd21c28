.subckt varactor a b vctrl pd vdd vss

* GATE BIAS
* The gates are AC coupled and held near 0.87 vdd, which places the C-V curve
* so that the settled reach below VCM when hot and above it when cold come out
* about equal. Tied to the tank at 0.63 V they would sit far below VCM.
xmpd top pd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ power-down switch, about 2 mV of the divider's 22 uA
xrtop top vb vss sky130_fd_pr__res_high_po w=0.35 l=10
xrbot vb vss vss sky130_fd_pr__res_high_po w=0.35 l=70

* SIDE A
xcca a ga sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xrga ga vb vss sky130_fd_pr__res_high_po w=0.35 l=20
xmva vctrl ga vctrl vss sky130_fd_pr__nfet_01v8 w=87 l=0.5 nf=29 ad=13.05 as=13.05 pd=98.7 ps=98.7 $ about 3 band steps from 0.3 to 1.5 V at tt

* SIDE B
xccb b gb sky130_fd_pr__cap_mim_m3_1 w=26 l=26
xrgb gb vb vss sky130_fd_pr__res_high_po w=0.35 l=20
xmvb vctrl gb vctrl vss sky130_fd_pr__nfet_01v8 w=87 l=0.5 nf=29 ad=13.05 as=13.05 pd=98.7 ps=98.7 $ about 3 band steps from 0.3 to 1.5 V at tt
.ends varactor
