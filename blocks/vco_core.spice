.subckt vco_core a b ibias pd vdd vss

* POWER-DOWN
xmpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pd inverter, static
xmpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ pd inverter, static
xmoffn ibias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the 20 uA in power-down
xmoffp pgate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the tail gate to vdd in power-down, long because its leakage at 125 C flows through the 1 Mohm filter

* BIAS MIRROR
xmin ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input diode, 20 uA
xmcopy pdiode ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3x copy, 60 uA into the pfet diode
xmpdiode pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.35 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ same 4 um finger as the tail

* TAIL GATE FILTER
* The mirror's noise is mirrored 75 times into the tail, and the tank turns tail
* current into frequency, so the tail gate is filtered with a pole near 13 kHz.
xrfilter pdiode pgate vss sky130_fd_pr__res_xhigh_po w=0.69 l=340 $ about 1 Mohm, its own noise falls under the loop bandwidth
xcfilter vdd pgate vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=10 nf=16 ad=23.2 as=23.2 pd=173.2 ps=173.2 $ about 10 pF of gate to vdd, which the tail gate also follows

* FAST START
* The filter alone would settle in about 12 us, well into the band search, so xmfast
* shorts it for 1 to 2.5 us after pd falls, until the bias block and the tail gate
* have settled through the diode alone.
xmramp ramp pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 2 uA into the ramp at tt
xcramp ramp vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ about 3 pF, 1.6 us of fast start at tt with xmramp
xmreset ramp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties the ramp in power-down
xmfastp fast ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, to limit the crowbar current on the slow ramp
xmfastn fast ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, to limit the crowbar current on the slow ramp
xmfast pdiode fast pgate vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 500 ohm against the 2 kohm of the diode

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
