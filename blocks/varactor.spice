.subckt varactor a b vctrl vdd vss

* GATE BIAS
xrtop vdd vb0 vss sky130_fd_pr__res_high_po w=0.35 l=8
xrbot vb0 vss vss sky130_fd_pr__res_high_po w=0.35 l=160

* GROUP 0
xcca0 a ga0 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xrga0 ga0 vb0 vss sky130_fd_pr__res_high_po w=0.35 l=20
xmva0 vctrl ga0 vctrl vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=30 ad=13.05 as=13.92 pd=98.7 ps=105.3 $ Kvco
xccb0 b gb0 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xrgb0 gb0 vb0 vss sky130_fd_pr__res_high_po w=0.35 l=20
xmvb0 vctrl gb0 vctrl vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=30 ad=13.05 as=13.92 pd=98.7 ps=105.3 $ Kvco
.ends varactor
