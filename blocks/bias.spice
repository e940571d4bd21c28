.subckt bias ib_cp ib_opamp ib_vco ib_div ib_out vcm pd vdd vss

* POWER DOWN
xmpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter
xmpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter pull-up
xmoffg vg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shuts every pfet mirror
xmoffn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shuts both amplifier tails
xmoffv vcm pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks vcm low

* DIVIDER
xrd1 vdd dv1 vss sky130_fd_pr__res_high_po w=1 l=138 $ four units equal to the reference resistor
xrd2 dv1 tap vss sky130_fd_pr__res_high_po w=1 l=138
xrd3 tap dv3 vss sky130_fd_pr__res_high_po w=1 l=138
xrd4 dv3 dbot vss sky130_fd_pr__res_high_po w=1 l=138
xmdiv dbot pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 100 ohm, 1 mV of tap error against 180 k
xctap tap vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 3.5 MHz filter against the 45 k source

* REFERENCE CURRENT
xmref xr vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA unit, long for output resistance
xrref xr vss vss sky130_fd_pr__res_high_po w=1 l=138 $ VCM over this sets every output
xma1 a1 xr t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt so the tail keeps headroom at 0.86 V
xma2 vg tap t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xma1
xma3 a1 a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xma4 vg a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xma3
xmat t1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2 uA, low gm keeps the loop slower than the resistor pole
xcg vdd vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dominant pole, also holds vg to vdd at high frequency

* AMPLIFIER TAIL BIAS
xmcopy vbn vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA copy
xmdn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail reference diode

* START-UP
xmsu1 su pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA
xmsu2 su vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the kick off once current flows
xmsu3 su pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the kick off in power-down
xmsu4 vg su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls vg down from the zero-current state

* VCM BUFFER
xmb1 b1 tap t2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ lvt so the tail keeps headroom at 0.86 V
xmb2 vcm vcm t2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ matches xmb1
xmb3 b1 b1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ mirror load
xmb4 vcm b1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches xmb3
xmbt t2 vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 120 uA, low output impedance for the R1 return current
xmdec1 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ about 4.5 pF of gate, short fingers keep the channel resistance low
xmdec2 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ about 4.5 pF of gate, short fingers keep the channel resistance low
xmdec3 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ about 4.5 pF of gate, short fingers keep the channel resistance low
xmdec4 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ about 4.5 pF of gate, short fingers keep the channel resistance low
xmdec5 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ about 4.5 pF of gate, short fingers keep the channel resistance low
xmdec6 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ about 4.5 pF of gate, short fingers keep the channel resistance low

* OUTPUTS
xmib_cp ib_cp vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA, same as xmref
xmib_opamp ib_opamp vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA, same as xmref
xmib_vco ib_vco vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA, same as xmref
xmib_div ib_div vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA, same as xmref
xmib_out ib_out vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA, same as xmref

.ends bias
