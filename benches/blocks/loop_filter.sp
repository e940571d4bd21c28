Loop filter transimpedance, zero and hold offset

.include blocks/loop_filter.spice

* SUPPLIES AND BIAS
* Every filter copy has its own bias block, because the auxiliary current returns
* through vcm and a shared buffer would couple the copies.
.options method=trap
vdd vdd 0 {vdd}
vpd pd 0 0
xbiasm spm ibmain spm spm spm vcmm pd vdd 0 bias
xbiasa spa ibaux spa spa spa vcma pd vdd 0 bias
xbiasb spb ibboth spb spb spb vcmb pd vdd 0 bias
xbiash sph ibhold sph sph sph vcmh pd vdd 0 bias
xmspm spm spm 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ spare outputs share one diode
xmspa spa spa 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmspb spb spb 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmsph sph sph 0 0 sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* FILTERS
* Three copies take the main path, the auxiliary path and both together. The pump
* currents are AC sources in the UP direction, so the main pump sinks from main and
* the auxiliary pump sources five times as much into aux. 10 G from vctrl to main
* gives the integrator a DC operating point and moves its pole to about 4 Hz.
xmain mainm auxm vcmm 0 ctlm ibmain pd vdd 0 loop_filter
xaux maina auxa vcma 0 ctla ibaux pd vdd 0 loop_filter
xboth mainb auxb vcmb 0 ctlb ibboth pd vdd 0 loop_filter
rdcm ctlm mainm 10g
rdca ctla maina 10g
rdcb ctlb mainb 10g
isinkm mainm 0 dc 0 ac 1
isourcea 0 auxa dc 0 ac 1
isinkb mainb 0 dc 0 ac 1
isourceb 0 auxb dc 0 ac 5

* PUMP AND VARACTOR LOADS
xcpm mainm 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01 $ one pump slice drain, 20 fF
xcpa auxa 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ five pump slice drains, 0.1 pF
xcpb auxb 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcpba mainb 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcpma auxm 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcpam maina 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcvm ctlm 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ varactor stand-in, 0.3 pF
xcva ctla 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcvb ctlb 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* HOLD COPY
vhold hold 0 pwl(0 {vdd} 100n {vdd} 100.05n 0)
xhold mainh auxh vcmh hold ctlh ibhold pd vdd 0 loop_filter
xcph mainh 0 sky130_fd_pr__cap_mim_m3_1 w=3.01 l=3.01
xcpah auxh 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcvh ctlh 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

.control
set units=degrees
setplot const
let held = 0

* HOLD OFFSET
op
let const.held = v(ctlh)
let hold_offset_mv = 1000 * abs(v(ctlh) - v(vcmh))
echo "hold_offset_mv = $&hold_offset_mv"

* TRANSIMPEDANCE
* Zero where the combined response lags the auxiliary path alone by 45 degrees.
* The ratio cancels the op-amp and the R4 C4 pole and leaves
* (1 + s R1 (C1 + 5 C2)) / (s 5 R1 C2).
ac dec 50 1k 100meg
let lag = cph(v(ctlb)) - cph(v(ctla))
let kilohertz = frequency / 1e3
meas ac zero_khz find kilohertz when lag=-45
let capacitance = 1e12 / (2 * pi * frequency * mag(v(ctlm)))
let resistance = mag(v(ctla)) / 1e3
meas ac c2_pf find capacitance at=10k
meas ac r1_kohm find resistance at=10k

* RELEASE STEP
tran 10p 200n
let step = 1000 * abs(v(ctlh) - const.held)
meas tran release_step_mv find step at=190n
.endc

.end
