.subckt scl_div2 inp inn outp outn ibias pd vdd vss

* POWER DOWN
xmoff ibias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the mirror gate low so every tail is off in power-down

* BIAS MIRROR
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA reference diode, long for mirror accuracy
xmtm tailm ibias vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=2.9 ps=23.48 $ master tail, 50x the diode, about 0.5 mA
xmts tails ibias vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.25 as=8.7 pd=2.9 ps=23.48 $ slave tail, 50x the diode, about 0.5 mA

* CLOCK BIAS AND INPUT COUPLING
* The tank common mode moves with the oscillator tail and corner, so the clock pairs are AC coupled.
* Their bias is one nfet Vgs plus 20 uA in 20 kohm, which leaves about 0.3 V on the tails at every corner.
xmbs pb ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA into the pfet diode
xmbp pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet diode for the clock bias
xmbm vbc pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA into the clock bias stack
xrbc vbc vbd vss sky130_fd_pr__res_high_po w=0.35 l=19 $ 20 kohm
xmbd vbd vbd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracks the Vgs of the clock pairs
xcbc vbc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds vbc against the 8 GHz common mode
xccp inp ckp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, 10x the clock pair gate
xccn inn ckn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, 10x the clock pair gate
xrcp ckp vbc vss sky130_fd_pr__res_high_po w=0.35 l=9 $ 10 kohm, light load on the tank
xrcn ckn vbc vss sky130_fd_pr__res_high_po w=0.35 l=9 $ 10 kohm, light load on the tank

* MASTER LATCH
xrlmp vdd mp vss sky130_fd_pr__res_high_po w=1.41 l=2.9 $ 1 kohm, 0.5 V swing
xrlmn vdd mn vss sky130_fd_pr__res_high_po w=1.41 l=2.9 $ 1 kohm, 0.5 V swing
xmkmt trm ckp tailm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16 $ clock pair, steers the whole tail at 0.4 V peak input
xmkmh hdm ckn tailm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16 $ clock pair, steers the whole tail at 0.4 V peak input
xmdmp mn sn trm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16 $ track pair, switches 0.5 mA on the 0.4 V swing
xmdmn mp sp trm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16 $ track pair, switches 0.5 mA on the 0.4 V swing
xmhmp mn mp hdm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16 $ hold pair, loop gain above 1 at 125 C
xmhmn mp mn hdm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16 $ hold pair, loop gain above 1 at 125 C

* SLAVE LATCH
xrlsp vdd sp vss sky130_fd_pr__res_high_po w=1.41 l=2.9 $ 1 kohm, 0.5 V swing
xrlsn vdd sn vss sky130_fd_pr__res_high_po w=1.41 l=2.9 $ 1 kohm, 0.5 V swing
xmkst trs ckn tails vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16 $ clock pair, steers the whole tail at 0.4 V peak input
xmksh hds ckp tails vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16 $ clock pair, steers the whole tail at 0.4 V peak input
xmdsp sn mp trs vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16 $ track pair, switches 0.5 mA on the 0.4 V swing
xmdsn sp mn trs vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16 $ track pair, switches 0.5 mA on the 0.4 V swing
xmhsp sn sp hds vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16 $ hold pair, loop gain above 1 at 125 C
xmhsn sp sn hds vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=17.16 $ hold pair, loop gain above 1 at 125 C

* CML TO CMOS, OUTP
* The nfets of both converters are low-Vt. With standard nfets at ss and -40 C the
* inverters could not follow 2.25 GHz, clk2g fell to 35% duty and the chain lost count.
xcop sn acp sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF against about 20 fF of gate, which keeps 85% of the latch swing
xrfp sbp acp vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 40 kohm, sets the inverter at its own trip point
xmhp hvp pd vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=26.32 ps=39.48 $ header, cuts the bias current in power-down, 4x the inverter pfet so it barely moves the trip point
xmspp sbp acp hvp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ self-biased inverter, widened so that sbp keeps up with its drawn wiring at ss and -40 C
xmspn sbp acp vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ self-biased inverter, widened so that sbp keeps up with its drawn wiring at ss and -40 C
xmzp sbp pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parks the inverter low in power-down
xmip1p ivp sbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ squares the edge, as wide as the output inverter because ivp limited fmax once sbp was fast
xmip1n ivp sbp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ squares the edge, as wide as the output inverter because ivp limited fmax once sbp was fast
xmip2p outp ivp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives a TSPC clock and the mux, about 15 fF
xmip2n outp ivp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a TSPC clock and the mux, about 15 fF

* CML TO CMOS, OUTN
xcon sp acn sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF against about 20 fF of gate, which keeps 85% of the latch swing
xrfn sbn acn vss sky130_fd_pr__res_high_po w=0.35 l=40 $ 40 kohm, sets the inverter at its own trip point
xmhn hvn pd vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=26.32 ps=39.48 $ header, cuts the bias current in power-down, 4x the inverter pfet so it barely moves the trip point
xmsnp sbn acn hvn vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ self-biased inverter, widened so that sbn keeps up with its drawn wiring at ss and -40 C
xmsnn sbn acn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ self-biased inverter, widened so that sbn keeps up with its drawn wiring at ss and -40 C
xmzn sbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parks the inverter low in power-down
xmin1p ivn sbn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ squares the edge, as wide as the output inverter because ivn limited fmax once sbn was fast
xmin1n ivn sbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ squares the edge, as wide as the output inverter because ivn limited fmax once sbn was fast
xmin2p outn ivn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives a TSPC clock and the mux, about 15 fF
xmin2n outn ivn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a TSPC clock and the mux, about 15 fF

.ends scl_div2
