.subckt outbuf vcop vcon clk2g clk1g ref sel1 sel0 en out ibias pd vdd vss

* BIAS
xmn_diode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA reference diode, long for matching
xmn_tail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 40x the diode, 0.8 mA CML tail
xmn_biasoff ibias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds the mirror in pd, sinks the 20 uA
xmp_divoff divtop pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the gate divider in pd
xr_divtop divtop vg vss sky130_fd_pr__res_high_po w=0.35 l=30 $ vg at 0.75 vdd with xr_divbot
xr_divbot vg vss vss sky130_fd_pr__res_high_po w=0.35 l=90 $ about 120 kohm in all, 14 uA
xc_vg vg vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ holds vg against the kick of both gates

* INPUT COUPLING
* The tank sits near vdd/2, which leaves the tail in triode at ss_hot, so the
* pair is AC coupled and biased from vg instead.
xc_inp vcop gp sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 72 fF, seven times the pair gate
xc_inn vcon gn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 72 fF, seven times the pair gate
xr_gp gp vg vss sky130_fd_pr__res_high_po w=0.35 l=50 $ about 51 kohm, 40 MHz corner with xc_inp
xr_gn gn vg vss sky130_fd_pr__res_high_po w=0.35 l=50 $ about 51 kohm, 40 MHz corner with xc_inn

* CML BUFFER
xmn_inp cmln gp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ switches fully on 0.4 V peak, small for tank loading
xmn_inn cmlp gn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ switches fully on 0.4 V peak, small for tank loading
xr_loadp vdd cmlp vss sky130_fd_pr__res_high_po w=1.4 l=2 $ about 740 ohm, 0.6 V swing at 0.8 mA
xr_loadn vdd cmln vss sky130_fd_pr__res_high_po w=1.4 l=2 $ about 740 ohm, 0.6 V swing at 0.8 mA

* CML TO CMOS
* Self-biased inverters behind MIM coupling caps. In pd the feedback is opened
* and the inputs parked at opposite rails so that no crowbar current flows.
* Every nfet on the 4 GHz path, from here to the driver, is low-Vt. With standard
* nfets at ss and -40 C each stage stayed in its linear region at 4 GHz and out stuck high.
xc_couplep cmln x1inp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 130 fF, loses 10% to the inverter gate
xr_fbp x1p fbp vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 21 kohm, settles in 3 ns
xmn_fbp fbp pdb x1inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, small beside the feedback resistor
xmn_parkp x1inp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the input low in pd
xmp_selfp x1p x1inp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ fanout 2 into the 4 GHz gate
xmn_selfp x1p x1inp vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout 2 into the 4 GHz gate
xc_couplen cmlp x1inn sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 130 fF, loses 10% to the inverter gate
xr_fbn x1n fbn vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 21 kohm, settles in 3 ns
xmn_fbn fbn pdb x1inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, small beside the feedback resistor
xmp_parkn x1inn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the input high in pd
xmp_selfn x1n x1inn vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ fanout 2 into the 4 GHz gate
xmn_selfn x1n x1inn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout 2 into the 4 GHz gate
xmp_crossp x1n x1p vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.362 as=0.362 pd=3.08 ps=3.08 $ weak cross-coupling, pulls the crossings together
xmn_crossp x1n x1p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak cross-coupling, pulls the crossings together
xmp_crossn x1p x1n vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.362 as=0.362 pd=3.08 ps=3.08 $ weak cross-coupling, pulls the crossings together
xmn_crossn x1p x1n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak cross-coupling, pulls the crossings together

* SELECT DECODE
xmp_pdb pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmn_pdb pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmp_sel1b sel1b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmn_sel1b sel1b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmp_sel0b sel0b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmn_sel0b sel0b sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmp_off_a off en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmp_off_b off pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmn_off_a off en off_stack vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmn_off_b off_stack pdb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmp_s0_a s0_stack1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static, minimum
xmp_s0_b s0_stack2 sel0 s0_stack1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static, minimum
xmp_s0_c s0 off s0_stack2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static, minimum
xmn_s0_a s0 sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmn_s0_b s0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmn_s0_c s0 off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmp_s1_a s1_stack1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static, minimum
xmp_s1_b s1_stack2 sel0b s1_stack1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static, minimum
xmp_s1_c s1 off s1_stack2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static, minimum
xmn_s1_a s1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmn_s1_b s1 sel0b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmn_s1_c s1 off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmp_s2_a s2_stack1 sel1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static, minimum
xmp_s2_b s2_stack2 sel0 s2_stack1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static, minimum
xmp_s2_c s2 off s2_stack2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static, minimum
xmn_s2_a s2 sel1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmn_s2_b s2 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmn_s2_c s2 off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmp_s3_a s3_stack1 sel1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static, minimum
xmp_s3_b s3_stack2 sel0b s3_stack1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static, minimum
xmp_s3_c s3 off s3_stack2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static, minimum
xmn_s3_a s3 sel1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmn_s3_b s3 sel0b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmn_s3_c s3 off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum

* MUX
* en and pd clear every select line, so out is held low. A select change with en
* high is not synchronised to either tap and can cut a pulse short.
xmp_g0_a g0 x1p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fanout 2 into the merge gate
xmp_g0_b g0 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fanout 2 into the merge gate
xmn_g0_a g0 x1p g0_stack vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout 2 into the merge gate
xmn_g0_b g0_stack s0 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout 2 into the merge gate
* Dummy gate on x1n keeps both sides equally loaded
xmp_gdummy_a gdummy x1n vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the 4 GHz gate
xmp_gdummy_b gdummy vss vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the 4 GHz gate
xmn_gdummy_a gdummy x1n gdummy_stack vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the 4 GHz gate
xmn_gdummy_b gdummy_stack vss vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as the 4 GHz gate
xmp_g1_a g1 clk2g vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 GHz gate
xmp_g1_b g1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2 GHz gate
xmn_g1_a g1 clk2g g1_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 GHz gate
xmn_g1_b g1_stack s1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 GHz gate
xmp_g2_a g2 clk1g vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1 GHz gate
xmp_g2_b g2 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1 GHz gate
xmn_g2_a g2 clk1g g2_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 GHz gate
xmn_g2_b g2_stack s2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 GHz gate
xmp_g3_a g3 ref vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reference gate
xmp_g3_b g3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reference gate
xmn_g3_a g3 ref g3_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference gate
xmn_g3_b g3_stack s3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference gate
xmp_slow_a slow g1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ merges the divided taps
xmp_slow_b slow g2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ merges the divided taps
xmp_slow_c slow g3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ merges the divided taps
xmn_slow_a slow g1 slow_stack1 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ merges the divided taps
xmn_slow_b slow_stack1 g2 slow_stack2 vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ merges the divided taps
xmn_slow_c slow_stack2 g3 vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ merges the divided taps
xmp_s0b s0b s0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmn_s0b s0b s0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmp_slowinv slowinv slow vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tap merge
xmn_slowinv slowinv slow vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ tap merge
xmp_slowb_a slowb s0b vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ high for the 4 GHz tap, low when disabled
xmp_slowb_b slowb slowinv vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ high for the 4 GHz tap, low when disabled
xmn_slowb_a slowb s0b slowb_stack vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ high for the 4 GHz tap, low when disabled
xmn_slowb_b slowb_stack slowinv vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ high for the 4 GHz tap, low when disabled
xmp_merge_a y g0 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fanout 2 into the driver
xmp_merge_b y slowb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ fanout 2 into the driver
xmn_merge_a y g0 merge_stack vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fanout 2 into the driver
xmn_merge_b merge_stack slowb vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fanout 2 into the driver

* DRIVER
xmp_drv out y vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=8 ad=4.35 as=5.438 pd=32.32 ps=40.4 $ under 50 ps edges into 100 fF at ss_hot
xmn_drv out y vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 $ under 50 ps edges into 100 fF at ss_hot

* DC FEEDBACK
* At ss_hot each stage has far more gain at DC than at 4 GHz, so a small trip point
* offset drives the next node to a rail. Resistors across the last three stages
* hold the DC gain down. The driver one is switched because out and y sit at
* opposite rails in pd.
xr_fbgate g0 x1p vss sky130_fd_pr__res_high_po w=0.35 l=10 $ about 11 kohm, cuts the DC gain of the stage
xr_fbmerge y g0 vss sky130_fd_pr__res_high_po w=0.35 l=10 $ about 11 kohm, cuts the DC gain of the stage
xr_fbdrive out fbdrive vss sky130_fd_pr__res_high_po w=0.35 l=10 $ about 11 kohm, cuts the DC gain of the stage
xmn_fbdrive fbdrive pdb y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, small beside the resistor
xmp_fbdrive fbdrive pd y vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ transmission gate, small beside the resistor

* WIRE LOADS
cwire_cmlp cmlp vss 3f $ wire load estimate
cwire_cmln cmln vss 3f $ wire load estimate
cwire_x1p x1p vss 2f $ wire load estimate
cwire_x1n x1n vss 2f $ wire load estimate
cwire_g0 g0 vss 2f $ wire load estimate
cwire_y y vss 4f $ wire load estimate

.ends outbuf
