.subckt vco_core a b ibias pd vdd vss

* POWER-DOWN
xmpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static inverter
xmpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static inverter
xmoffn ibias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the 20 uA when off
xmoffp pgate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the tail gate at vdd

* BIAS MIRROR
xmin ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input diode, 10 uA/um
xmcopy pgate ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3x copy, 60 uA
xmpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ tail reference, same finger as the tail
xmtail tail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=780 l=0.35 nf=195 ad=113.7 as=113.7 pd=840.8 ps=840.8 $ 65x, about 3.5 mA

* CROSS-COUPLED PAIRS
xmpa a b tail tail sky130_fd_pr__pfet_01v8 w=280 l=0.15 nf=56 ad=40.6 as=42.05 pd=296.2 ps=306.8 $ start-up gm
xmpb b a tail tail sky130_fd_pr__pfet_01v8 w=280 l=0.15 nf=56 ad=40.6 as=42.05 pd=296.2 ps=306.8 $ start-up gm
xmna a b vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ start-up gm
xmnb b a vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ start-up gm
.ends vco_core
