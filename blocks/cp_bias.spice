.subckt cp_bias ibias trim2 trim1 trim0 vcm vbp vbpc vbn vbnc dump pd vdd vss

* CONTROL INVERTERS
xmpdi pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum practical size
xmndi pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic, minimum practical size
xmpti trim2b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, minimum practical size
xmnti trim2b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic, minimum practical size

* INPUT DIODE
xmnin ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38 $ 20 trim units, 1 uA each with trim2 high
xmnis ibsw ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ 10 more units in the diode while trim2 is low, ratio 1.5 for the MSB
xmnisw ibias trim2b ibsw vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, drop under 5 mV at 7 uA

* TRIM OUTPUT
xmnt vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=48 l=2 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54 $ 24 units give 24 uA at code 4
xmnt0 tr0 ibias vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 3 units for trim0, best fit to steps of 1.104
xmnt0sw vbp trim0 tr0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, drop under 5 mV
xmnt1 tr1 ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74 $ 5 units for trim1, best fit to steps of 1.104
xmnt1sw vbp trim1 tr1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, drop under 5 mV

* PMOS REFERENCE
xmpr1 prs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ copy of the slice source
xmpr2 vbp vbpc prs vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ copy of the slice cascode, so the source sees the slice drain voltage

* CASCODE GATE BIASES
xmnpc vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 8 units, about a quarter of the slice current
xmppc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak diode, sets 0.25 V across the slice source
xmpnc1 pnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ quarter of the slice source
xmpnc2 vbnc vbpc pnc vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ quarter of the slice cascode
xmnnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, sets 0.25 V across the slice sink

* NMOS REFERENCE
xmpq1 pqs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ copy of the slice source feeds the sink diode
xmpq2 vbn vbpc pqs vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ copy of the slice cascode
xmnq2 vbn vbnc nqs vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ copy of the slice cascode
xmnq1 nqs vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ copy of the slice sink, diode through the cascode

* REPLICA SLICE
xmrp1 rps vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=2 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ same as the slice, whose mismatch against it sets the static phase error
xmrp2 rpc vbpc rps vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ same as the slice
xmrpo rep vss rpc vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the slice, held on
xmrpd dump vdd rpc vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the slice, held off
xmrno rep vdd rnc vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the slice, held on
xmrnd dump vss rnc vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the slice, held off
xmrn2 rnc vbnc rns vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ same as the slice
xmrn1 rns vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ same as the slice, whose mismatch against it sets the static phase error
xcrep rep vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ dominant pole of the replica loop, about 1 pF

* REPLICA AMPLIFIER
xmat ats ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ tail, 8 units
xmaa ada rep ats vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ input pair, near weak inversion to keep the tail in saturation
xmab adb vcm ats vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ input pair, near weak inversion to keep the tail in saturation
xmpa ada ada vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load
xmpb adb adb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode load
xmpc vbn ada vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ correction into the sink diode
xmnc vbn ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ half the tail, cancels the correction at balance

* DUMP BUFFER
xmdt dts ibias vss vss sky130_fd_pr__nfet_01v8 w=240 l=2 nf=60 ad=34.8 as=35.96 pd=257.4 ps=265.98 $ tail, 120 units, sized for the 96 uA that UP or DN alone steers to dump
xmda dda vcm dts vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ input pair
xmdb dump dump dts vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ input pair, unity feedback
xmpda dda dda vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ mirror load, carries up to 120 uA
xmpdb dump dda vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ mirror load, carries up to 120 uA
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ holds dump through the steering edges, about 1 pF

* POWER DOWN
xmoff1 ibias pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shorts the input diode
xmoff2 vbn pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the sinks off
xmoff3 vbnc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the sink cascodes off
xmoff4 vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the sources off
xmoff5 vbpc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the source cascodes off
.ends cp_bias
