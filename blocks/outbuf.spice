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
xmn_inp tp gp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ switches fully on 0.4 V peak, small for tank loading
xmn_inn tn gn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ switches fully on 0.4 V peak, small for tank loading
xr_loadp vdd cmlp vss sky130_fd_pr__res_high_po w=1.4 l=2 $ about 740 ohm, 0.6 V swing at 0.8 mA
xr_loadn vdd cmln vss sky130_fd_pr__res_high_po w=1.4 l=2 $ about 740 ohm, 0.6 V swing at 0.8 mA


* CML GATE
* The pair's two halves are steered separately. The half that conducts while
* out is high (tn) is steered by the retimed enable, which moves only while that
* half is off, so a pulse is either passed whole or not at all. The other half is
* steered by en_hold, a CMOS signal that is high from en rising until the
* retimed enable is back down. With both low the gate passes the clock inverted,
* which keeps the coupling caps of the CML to CMOS stage charged to the mid
* level while the select logic holds out low, so the first pulse after en rises
* has the settled duty.
xmn_steer_pass cmlp gate_p tn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ switch for the whole tail with 0.1 V of headroom at ss_hot, all four alike so that every state gives cmln the same wave
xmn_steer_block cmln gate_n tn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ switch for the whole tail with 0.1 V of headroom at ss_hot, all four alike so that every state gives cmln the same wave
xmn_steer_hold cmln gate_p tp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ takes the same gate as the steered half, so both halves see the same ripple and headroom

* CML TO CMOS
* Self-biased inverters behind MIM coupling caps. In pd the feedback is opened
* and the inputs parked at opposite rails so that no crowbar current flows.
* Every nfet on the 4 GHz path, from here to the driver, is low-Vt. With standard
* nfets at ss and -40 C each stage stayed in its linear region at 4 GHz and out stuck high.
xc_couplep cmln x1inp sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 130 fF, loses 10% to the inverter gate
xr_fbp x1p fbp vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 21 kohm, settles in 3 ns
xmn_fbp fbp bias_on x1inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, small beside the feedback resistor
xmn_parkp x1inp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the input low in pd
xmp_selfp x1p x1inp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ fanout 2 into the 4 GHz gate
xmn_selfp x1p x1inp vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout 2 into the 4 GHz gate
xc_couplen cmlp x1inn sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 130 fF, loses 10% to the inverter gate
xr_fbn x1n fbn vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 21 kohm, settles in 3 ns
xmn_fbn fbn bias_on x1inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, small beside the feedback resistor
xmp_parkn x1inn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks the input high in pd
xmp_selfn x1n x1inn vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ fanout 2 into the 4 GHz gate
xmn_selfn x1n x1inn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout 2 into the 4 GHz gate
xmp_crossp x1n x1p vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.362 as=0.362 pd=3.08 ps=3.08 $ weak cross-coupling, pulls the crossings together
xmn_crossp x1n x1p vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak cross-coupling, pulls the crossings together
xmp_crossn x1p x1n vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.362 as=0.362 pd=3.08 ps=3.08 $ weak cross-coupling, pulls the crossings together
xmn_crossn x1p x1n vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak cross-coupling, pulls the crossings together

* RETIMING, 4 GHz TAP
* SCL latches clocked by the tank at the pair gates (gp high while out is low).
* take and arm form the flip-flop on the rising edge of out, and pass, open while
* out is low, steers the gate. The latches take the tank ahead of the CML buffer
* so that they keep running while the gate blocks.
* start = en and en_hold, so the latches start only once the gate can block
xmp_startb_a startb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmp_startb_b startb en_hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmn_startb_a startb en startb_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum for the stack
xmn_startb_b startb_stack en_hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum for the stack
xmp_start start startb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmn_start start startb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmn_take_tail take_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5x the diode, 30 uA
xr_take_loadp vdd take_p vss sky130_fd_pr__res_high_po w=0.35 l=15.5 $ about 16 kohm, 0.5 V swing at 30 uA
xr_take_loadn vdd take_n vss sky130_fd_pr__res_high_po w=0.35 l=15.5 $ about 16 kohm, 0.5 V swing at 30 uA
xmn_take_track take_tr gp take_tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clock pair, steers the tail on the 0.35 V peak at the pair gates
xmn_take_hold take_hd gn take_tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clock pair, steers the tail on the 0.35 V peak at the pair gates
xmn_take_datap take_n start take_tr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ track pair, small load on the stage before
xmn_take_datan take_p startb take_tr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ track pair, small load on the stage before
xmn_take_keepp take_n take_p take_hd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold pair, loop gain above 1 at 125 C
xmn_take_keepn take_p take_n take_hd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold pair, loop gain above 1 at 125 C
xmn_arm_tail arm_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5x the diode, 30 uA
xr_arm_loadp vdd arm_p vss sky130_fd_pr__res_high_po w=0.35 l=15.5 $ about 16 kohm, 0.5 V swing at 30 uA
xr_arm_loadn vdd arm_n vss sky130_fd_pr__res_high_po w=0.35 l=15.5 $ about 16 kohm, 0.5 V swing at 30 uA
xmn_arm_track arm_tr gn arm_tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clock pair, steers the tail on the 0.35 V peak at the pair gates
xmn_arm_hold arm_hd gp arm_tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clock pair, steers the tail on the 0.35 V peak at the pair gates
xmn_arm_datap arm_n take_p arm_tr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ track pair, small load on the stage before
xmn_arm_datan arm_p take_n arm_tr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ track pair, small load on the stage before
xmn_arm_keepp arm_n arm_p arm_hd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold pair, loop gain above 1 at 125 C
xmn_arm_keepn arm_p arm_n arm_hd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold pair, loop gain above 1 at 125 C
xmn_queue_tail queue_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5x the diode, 30 uA
xr_queue_loadp vdd queue_p vss sky130_fd_pr__res_high_po w=0.35 l=15.5 $ about 16 kohm, 0.5 V swing at 30 uA
xr_queue_loadn vdd queue_n vss sky130_fd_pr__res_high_po w=0.35 l=15.5 $ about 16 kohm, 0.5 V swing at 30 uA
xmn_queue_track queue_tr gp queue_tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clock pair, steers the tail on the 0.35 V peak at the pair gates
xmn_queue_hold queue_hd gn queue_tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clock pair, steers the tail on the 0.35 V peak at the pair gates
xmn_queue_datap queue_n arm_p queue_tr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ track pair, small load on the stage before
xmn_queue_datan queue_p arm_n queue_tr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ track pair, small load on the stage before
xmn_queue_keepp queue_n queue_p queue_hd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold pair, loop gain above 1 at 125 C
xmn_queue_keepn queue_p queue_n queue_hd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold pair, loop gain above 1 at 125 C
xmn_ready_tail ready_tail ibias vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5x the diode, 30 uA
xr_ready_loadp vdd ready_p vss sky130_fd_pr__res_high_po w=0.35 l=15.5 $ about 16 kohm, 0.5 V swing at 30 uA
xr_ready_loadn vdd ready_n vss sky130_fd_pr__res_high_po w=0.35 l=15.5 $ about 16 kohm, 0.5 V swing at 30 uA
xmn_ready_track ready_tr gn ready_tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clock pair, steers the tail on the 0.35 V peak at the pair gates
xmn_ready_hold ready_hd gp ready_tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clock pair, steers the tail on the 0.35 V peak at the pair gates
xmn_ready_datap ready_n queue_p ready_tr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ track pair, small load on the stage before
xmn_ready_datan ready_p queue_n ready_tr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ track pair, small load on the stage before
xmn_ready_keepp ready_n ready_p ready_hd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold pair, loop gain above 1 at 125 C
xmn_ready_keepn ready_p ready_n ready_hd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold pair, loop gain above 1 at 125 C
xmn_gate_tail gate_source ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 6x the diode, 120 uA to hold the steering gates against their kick
xmn_gate_run gate_tail en_hold gate_source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, small beside the tail
xmn_gate_idle gate_n en_holdb gate_source vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, small beside the tail
xr_gate_loadp vdd gate_p vss sky130_fd_pr__res_high_po w=0.35 l=5.1 $ about 5.8 kohm, 0.7 V swing at 120 uA, so that the steering nfet left off stays off at 125 C
xr_gate_loadn vdd gate_n vss sky130_fd_pr__res_high_po w=0.35 l=5.1 $ about 5.8 kohm, 0.7 V swing at 120 uA, so that the steering nfet left off stays off at 125 C
xmn_gate_track gate_tr gp gate_tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clock pair, steers the tail on the 0.35 V peak at the pair gates
xmn_gate_hold gate_hd gn gate_tail vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clock pair, steers the tail on the 0.35 V peak at the pair gates
xmn_gate_datap gate_n ready_p gate_tr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ track pair, small load on the stage before
xmn_gate_datan gate_p ready_n gate_tr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ track pair, small load on the stage before
xmn_gate_keepp gate_n gate_p gate_hd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold pair, loop gain above 1 at 125 C
xmn_gate_keepn gate_p gate_n gate_hd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold pair, loop gain above 1 at 125 C

* ENABLE TO CMOS
* arm or gate raises sense through a pfet mirror against a 20 uA sink, so
* sensed rises about a cycle after en and falls a few hundred ps after the gate
* has closed. any is en or sensed. en_hold, which blocks the gate, rises with any
* and falls four gates after it. The 4 GHz select (s0b) takes any and its copy
* four gates late, so it rises four gates after the block and falls four gates
* before the block is let go.
xmn_sense_tail_ready sense_tail_ready ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA, same as the diode
xmn_sense_ready_on sense_mirror ready_p sense_tail_ready vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steers 20 uA on the 0.5 V swing
xmn_sense_ready_off vdd ready_n sense_tail_ready vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steers 20 uA on the 0.5 V swing
xmn_sense_tail_gate sense_gate_source ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA, same as the diode
xmn_sense_gate_run sense_tail_gate en_hold sense_gate_source vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, off with the gate latch while gate_n is pulled low
xmn_sense_gate_on sense_mirror gate_p sense_tail_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steers 20 uA on the 0.5 V swing
xmn_sense_gate_off vdd gate_n sense_tail_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steers 20 uA on the 0.5 V swing
xmp_sense_diode sense_mirror sense_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror input
xmp_sense_out sense sense_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times the input, 80 uA against the 20 uA sink
xmn_sense_sink sense ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA, same as the diode
xmn_sense_pd sense pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds sense low in pd, when every tail is off
xmp_senseb senseb sense vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmn_senseb senseb sense vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmp_sensed sensed senseb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmn_sensed sensed senseb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
* any = en or sensed
xmp_anyb_a anyb_stack en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, minimum for the stack
xmp_anyb_b anyb sensed anyb_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, minimum for the stack
xmn_anyb_a anyb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmn_anyb_b anyb sensed vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmp_any any anyb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmn_any any anyb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
* any, late by two long-channel stages and two gates
xmp_any_late1 any_late1 any vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.45 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel, a delay of several gates
xmn_any_late1 any_late1 any vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, a delay of several gates
xmp_any_late2 any_late2 any_late1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.45 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel, a delay of several gates
xmn_any_late2 any_late2 any_late1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, a delay of several gates
xmp_any_late3 any_late3 any_late2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmn_any_late3 any_late3 any_late2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmp_any_late4 any_late4 any_late3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmn_any_late4 any_late4 any_late3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
* any two gates late
xmp_any_soon1 any_soon1 any vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmn_any_soon1 any_soon1 any vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmp_any_soon2 any_soon2 any_soon1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmn_any_soon2 any_soon2 any_soon1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
* en_hold = any or any_soon2, so it rises with any and falls two gates after it
xmp_en_holdb_a en_holdb_stack any vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, minimum for the stack
xmp_en_holdb_b en_holdb any_soon2 en_holdb_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, minimum for the stack
xmn_en_holdb_a en_holdb any vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmn_en_holdb_b en_holdb any_soon2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmp_en_hold en_hold en_holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives an 8 um steering gate
xmn_en_hold en_hold en_holdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives an 8 um steering gate

* BIAS FREEZE
* While en and en_sel differ the gate may block, and a blocked gate holds cmln
* low, which the self-bias would follow within a few ns. The feedback switches
* are opened for that time so that the coupling caps keep their charge.
xmp_both_a bothb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmp_both_b bothb sensed vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmn_both_a bothb en both_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum for the stack
xmn_both_b both_stack sensed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum for the stack
* bias_on = not (pd or (en_hold and bothb))
xmp_bias_on_a bias_on_stack en_hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, minimum for the stack
xmp_bias_on_b bias_on_stack bothb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, minimum for the stack
xmp_bias_on_c bias_on pd bias_on_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, minimum for the stack
xmn_bias_on_a bias_on en_hold bias_on_stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum for the stack
xmn_bias_on_b bias_on_stack2 bothb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum for the stack
xmn_bias_on_c bias_on pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum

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
xmp_s1_a s1_stack1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static, minimum
xmp_s1_b s1_stack2 sel0b s1_stack1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static, minimum
xmp_s1_c s1 pd s1_stack2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static, minimum
xmn_s1_a s1 sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmn_s1_b s1 sel0b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmn_s1_c s1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmp_s2_a s2_stack1 sel1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static, minimum
xmp_s2_b s2_stack2 sel0 s2_stack1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static, minimum
xmp_s2_c s2 pd s2_stack2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static, minimum
xmn_s2_a s2 sel1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmn_s2_b s2 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmn_s2_c s2 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmp_s3_a s3_stack1 sel1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static, minimum
xmp_s3_b s3_stack2 sel0b s3_stack1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static, minimum
xmp_s3_c s3 pd s3_stack2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static, minimum
xmn_s3_a s3 sel1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmn_s3_b s3 sel0b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmn_s3_c s3 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum

* 4 GHz pick, without en
xmp_pick0_a pick0_stack1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static, minimum
xmp_pick0_b pick0_stack2 sel0 pick0_stack1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static, minimum
xmp_pick0_c pick0 pd pick0_stack2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ static, minimum
xmn_pick0_a pick0 sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmn_pick0_b pick0 sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmn_pick0_c pick0 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmp_pick0b pick0b pick0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmn_pick0b pick0b pick0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
* 4 GHz enable
xmp_s0b_a s0b pick0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 14 um slowb pfet
xmp_s0b_b s0b any vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 14 um slowb pfet
xmp_s0b_c s0b any_late4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 14 um slowb pfet
xmn_s0b_a s0b pick0 s0b_stack1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the 6 um slowb nfet through three in series
xmn_s0b_b s0b_stack1 any s0b_stack2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the 6 um slowb nfet through three in series
xmn_s0b_c s0b_stack2 any_late4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the 6 um slowb nfet through three in series

* RETIMING, DIVIDED TAPS AND REFERENCE
* Clocked inverters on slow, the selected tap before gating. take_slow and
* arm_slow form the flip-flop on its rising edge, and hold_slow, open while slow
* is low, gates it. slow stops low while the 4 GHz tap is picked, and arm_slow
* then follows take_slow, so that the next tap starts from the present en and
* not an old one. pd clears arm_slow.
xmp_slow_clkb slow_clkb slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmn_slow_clkb slow_clkb slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmp_slow_clk slow_clk slow_clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmn_slow_clk slow_clk slow_clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmp_take_slow_data take_slow_up off vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmp_take_slow_clk take_slow slow_clk take_slow_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmn_take_slow_clk take_slow slow_clkb take_slow_down vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmn_take_slow_data take_slow_down off vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmp_take_slowb take_slowb take_slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmn_take_slowb take_slowb take_slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmp_take_slow_keep take_slow_keepup take_slowb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xmp_take_slow_keepclk take_slow slow_clkb take_slow_keepup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xmn_take_slow_keepclk take_slow slow_clk take_slow_keepdown vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xmn_take_slow_keep take_slow_keepdown take_slowb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xmp_arm_slow_data arm_slow_up take_slowb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outruns the keeper through either clock pfet at ss and -40 C
xmp_arm_slow_clk arm_slow slow_clkb arm_slow_up vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outruns the keeper at ss and -40 C
xmn_arm_slow_clk arm_slow slow_clk arm_slow_down vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmn_arm_slow_data arm_slow_down take_slowb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmp_arm_slow_follow arm_slow pick0b arm_slow_up vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outruns the keeper at ss and -40 C
xmn_arm_slow_follow arm_slow pick0 arm_slow_down vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmp_arm_slowb arm_slowb arm_slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static, minimum
xmn_arm_slowb arm_slowb arm_slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, minimum
xmp_arm_slow_keep arm_slow_keepup arm_slowb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xmp_arm_slow_keepclk arm_slow slow_clk arm_slow_keepup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xmn_arm_slow_keepclk arm_slow slow_clkb arm_slow_keepdown vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xmn_arm_slow_keep arm_slow_keepdown arm_slowb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xmn_arm_slow_pd arm_slow pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ clears the master against the minimum keeper
xmp_hold_slow_data hold_slow_up arm_slowb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 3 into the slowinv gate
xmp_hold_slow_clk hold_slow slow_clk hold_slow_up vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 3 into the slowinv gate
xmn_hold_slow_clk hold_slow slow_clkb hold_slow_down vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 3 into the slowinv gate
xmn_hold_slow_data hold_slow_down arm_slowb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 3 into the slowinv gate
xmp_hold_slowb hold_slowb hold_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xmn_hold_slowb hold_slowb hold_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xmp_hold_slow_keep hold_slow_keepup hold_slowb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xmp_hold_slow_keepclk hold_slow slow_clkb hold_slow_keepup vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xmn_hold_slow_keepclk hold_slow slow_clk hold_slow_keepdown vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
xmn_hold_slow_keep hold_slow_keepdown hold_slowb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum

* MUX
* en and pd clear every select line, so out is held low. A select change with en
* high is not synchronised to either tap and can cut a pulse short.
xmp_g0_a g0 x1p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fanout 2 into the merge gate
xmp_g0_b g0 pick0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fanout 2 into the merge gate
xmn_g0_a g0 x1p g0_stack vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout 2 into the merge gate
xmn_g0_b g0_stack pick0 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout 2 into the merge gate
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
xmp_slowinv_a slowinv slow vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tap merge
xmp_slowinv_b slowinv hold_slow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, slow is low whenever hold_slow moves
xmn_slowinv_a slowinv slow slowinv_stack vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ tap merge, same pull-down as a 3 um nfet
xmn_slowinv_b slowinv_stack hold_slow vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ tap merge, same pull-down as a 3 um nfet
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
