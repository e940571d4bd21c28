.subckt vco_core a b ibias pd vdd vss

* POWER-DOWN
xmpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pd inverter, static
xmpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pd inverter, static
xmoffn ibias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the 20 uA in power-down
xmoffp pgate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls the tail gate to vdd in power-down

* BIAS MIRROR
xmin ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input diode, 20 uA
xmcopy pgate ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3x copy, 60 uA into the pfet diode
xmpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ same 4 um finger as the tail

* TAIL
* L = 0.35 um because at minimum length the tail current moved by up to a third
* between bands, as the tank swing changed its drain voltage.
xmtail tail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=900 l=0.35 nf=225 ad=131.1 as=131.1 pd=969.5 ps=969.5 $ 75x the diode, about 4 mA at tt

* CROSS-COUPLED PAIRS
* The pfet pair sits in its own well tied to the tail, to avoid body effect at 1.71 V.
xmpa a b tail tail sky130_fd_pr__pfet_01v8 w=440 l=0.15 nf=88 ad=63.8 as=65.25 pd=465.5 ps=476.1 $ start-up gain of 3 at ss_hot with the nfet pair
xmpb b a tail tail sky130_fd_pr__pfet_01v8 w=440 l=0.15 nf=88 ad=63.8 as=65.25 pd=465.5 ps=476.1 $ matches xmpa
xmna a b vss vss sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.1 ps=158.7 $ sets the tank common mode near 0.63 V
xmnb b a vss vss sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.1 ps=158.7 $ matches xmna
.ends vco_core
