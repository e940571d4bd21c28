.subckt bias ib_cp ib_opamp ib_vco ib_div ib_out vcm pd vdd vss

* POWER DOWN
xmpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter
xmpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter pull-up
xmoffg vg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shuts every pfet mirror
xmoffn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shuts the reference amplifier tail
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
xmbt t2 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 40 uA, two reference units
xmb1 sa tap t2 t2 sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ lvt in its own well, tail stays above 1.3 V
xmb2 sb vcm t2 t2 sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74 $ matches xmb1
xmb3 sa sa vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA diode
xmb4 sb sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmb3
xmb5 pm sb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies side b into the pfet mirror
xmb6 pm pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA diode
xmb7 vcm sa vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ sinks eight times side a
xmb8 vcm pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ sources eight times side b
xmdec1 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ about 4.5 pF of gate, short fingers keep the channel resistance low
xmdec2 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ same as xmdec1
xmdec3 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ same as xmdec1
xmdec4 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ same as xmdec1
xmdec5 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ same as xmdec1
xmdec6 vss vcm vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9 $ same as xmdec1

* OUTPUTS
xmib_cp ib_cp vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA, same as xmref
xmib_opamp ib_opamp vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA, same as xmref
xmib_vco ib_vco vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA, same as xmref
xmib_div ib_div vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA, same as xmref
xmib_out ib_out vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA, same as xmref

.ends bias
