.subckt cp up upb dn dnb out dump vbp vbpc vbn vbnc vdd vss

* SOURCE
xmp1 ps vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ low Vov for compliance, four times the area of 24/1 to halve its mismatch against the replica
xmp2 pc vbpc ps vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ cascode, Vov near 0.15 V at ss_hot
xmpo out upb pc vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ steering switch, same gate load as its complement so the PFD lines see equal loads
xmpd dump up pc vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ dump twin of the output switch

* SINK
xmno out dn nc vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ steering switch, same gate load as its complement so the PFD lines see equal loads
xmnd dump dnb nc vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ dump twin of the output switch
xmn2 nc vbnc ns vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ cascode, Vov near 0.15 V at ss_hot
xmn1 ns vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ low Vov for compliance, four times the area of 8/1 to halve its mismatch against the replica
.ends cp
