.subckt pfd ref fb hold up upb dn dnb lockwin vdd vss

* REF FLIP-FLOP
* up_b floats high while ref is low and up_arm floats while ref is high (likewise on the fb side).
* Both are refreshed every cycle. A stopped reference is left to the logic watchdog.
xmp_up_reset up_stack reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ arm precharge, 4 ns available
xmp_up_clock up_arm ref up_stack vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ arm precharge, 4 ns available
xmn_up_reset up_arm reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ disarms inside the reset delay, 4x the area of 0.5/0.15 because its threshold set the end of UP
xmp_up_clear up_b up_arm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ends UP after reset, 4x the area of 1/0.15 for matching
xmn_up_clock up_b ref up_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starts UP, series pair, 4x the area of 1/0.15 for matching
xmn_up_armed up_mid up_arm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starts UP, series pair, 4x the area of 1/0.15 for matching
xmn_up_int up_int up_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the first cut, so the pass gate sees a sharp edge
xmp_up_int up_int up_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the first cut, so the pass gate sees a sharp edge

* UP DRIVERS
xmn_up_inv up_inv up_int vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ predriver, scaled with the output stage
xmp_up_inv up_inv up_int vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ predriver, scaled with the output stage
xmn_up_pass up_int vdd up_pass vss sky130_fd_pr__nfet_01v8 w=0.88 l=0.15 nf=1 ad=0.2552 as=0.2552 pd=2.34 ps=2.34 $ sets the falling edge of upb against the predriver
xmp_up_pass up_int vss up_pass vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sets the rising edge of upb against the predriver
xmn_up_out up up_inv vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the first cut, halves the edge and with it the skew drift
xmp_up_out up up_inv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the first cut, halves the edge and with it the skew drift
xmn_up_outb upb up_pass vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the true output
xmp_up_outb upb up_pass vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the true output

* FB FLIP-FLOP
xmp_dn_reset dn_stack reset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ arm precharge, 4 ns available
xmp_dn_clock dn_arm fb dn_stack vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ arm precharge, 4 ns available
xmn_dn_reset dn_arm reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ disarms inside the reset delay, 4x the area of 0.5/0.15 because its threshold set the end of DN
xmp_dn_clear dn_b dn_arm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ends DN after reset, 4x the area of 1/0.15 for matching
xmn_dn_clock dn_b fb dn_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starts DN, series pair, 4x the area of 1/0.15 for matching
xmn_dn_armed dn_mid dn_arm vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ starts DN, series pair, 4x the area of 1/0.15 for matching
xmn_dn_int dn_int dn_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the first cut, so the pass gate sees a sharp edge
xmp_dn_int dn_int dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the first cut, so the pass gate sees a sharp edge

* PUMP TIMING OFFSET
* The pump switches steer near the rails, and the slower edges of the pass gate outputs
* let the main slice sink about 30 ps longer than it sources. This capacitor slows the
* disarm of the fb side, so DN ends that much later at every corner.
xmn_dn_arm_cap vss dn_arm vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ gate capacitor, sized in the pump bench for a static phase error near zero

* DN DRIVERS
xmn_dn_inv dn_inv dn_int vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ predriver, scaled with the output stage
xmp_dn_inv dn_inv dn_int vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ predriver, scaled with the output stage
xmn_dn_pass dn_int vdd dn_pass vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the falling edge of dnb against the predriver
xmp_dn_pass dn_int vss dn_pass vdd sky130_fd_pr__pfet_01v8 w=2.72 l=0.15 nf=1 ad=0.7888 as=0.7888 pd=6.02 ps=6.02 $ wider than on the up side, because dn and dnb carry the nfet switch gates
xmn_dn_out dn dn_inv vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the first cut, halves the edge and with it the skew drift
xmp_dn_out dn dn_inv vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the first cut, halves the edge and with it the skew drift
xmn_dn_outb dnb dn_pass vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as the true output
xmp_dn_outb dnb dn_pass vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the true output

* RESET AND HOLD
* No delay stages are added, because the path through both NANDs and a flip-flop already
* gives about 230 ps at tt.
xmn_botha both_b up_int both_pd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ detects UP and DN
xmn_bothb both_pd dn_int vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ detects UP and DN
xmp_botha both_b up_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ detects UP and DN
xmp_bothb both_b dn_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ detects UP and DN
xmn_hold_b hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, hold is static
xmp_hold_b hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, hold is static
xmn_reseta reset both_b reset_pd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives both flip-flop resets
xmn_resetb reset_pd hold_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives both flip-flop resets
xmp_reseta reset both_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives both flip-flop resets
xmp_resetb reset hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives both flip-flop resets

* INPUT LOAD MATCH
xmn_capture capture ref vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ capture clock, also seen by ref
xmp_capture capture ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ capture clock, also seen by ref
xmn_dummy fb_dummy fb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ loads fb like the capture clock loads ref
xmp_dummy fb_dummy fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ loads fb like the capture clock loads ref

* PHASE ERROR WIDTH
* UP and DN overlap for the reset delay, so only the time when exactly one is high is timed.
* The capacitor is an nfet gate because MIM moves with the resistor over the corners, and the
* detector trips near vdd - |Vtp|, which is earlier at ss_hot and later at ff_cold.
xmn_single_up single_b up_int single_up vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls down while UP alone is high
xmn_single_upx single_up dn_inv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls down while UP alone is high
xmn_single_dn single_b dn_int single_dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls down while DN alone is high
xmn_single_dnx single_dn up_inv vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls down while DN alone is high
xmp_single_both single_both up_inv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores while both are high
xmp_single_bothx single_b dn_inv single_both vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores while both are high
xmp_single_none single_none up_int vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores while both are low
xmp_single_nonex single_b dn_int single_none vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores while both are low
xr_slow single_b slow vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.8 $ sets the 400 ps window with the gate capacitor
xmn_slow_cap vss slow vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=2 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ gate capacitor, steadier than MIM over the corners
xmp_wide_single wide_pu single_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes the threshold device
xmp_wide_slow wide slow wide_pu vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ turns on at vdd - |Vtp|, tracks the RC corner
xmn_wide_single wide single_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ends wide with the error pulse
xmn_wide_slow wide slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, keeps the threshold near vdd - |Vtp|

* WIDTH FLAG
xmp_flaga flag_pu clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch, set by wide
xmp_flagb flag flag_b flag_pu vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ latch, set by wide
xmn_flaga flag clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch, set by wide
xmn_flagb flag flag_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch, set by wide
xmp_flag_ba flag_b_pu wide vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ set side takes short wide pulses
xmp_flag_bb flag_b flag flag_b_pu vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ set side takes short wide pulses
xmn_flag_ba flag_b wide vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ set side takes short wide pulses
xmn_flag_bb flag_b flag vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ set side takes short wide pulses

* CAPTURE CLOCK AND CLEAR PULSE
* The clear pulse starts three stages after the capture clock to hold the flag past the capture.
xmn_capture_b capture_b capture vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ second clock phase
xmp_capture_b capture_b capture vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second clock phase
xmn_chain3 chain3 capture_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear pulse timing
xmp_chain3 chain3 capture_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear pulse timing
xmn_chain4 chain4 chain3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear pulse timing
xmp_chain4 chain4 chain3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear pulse timing
xmn_chain5 chain5 chain4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear pulse timing
xmp_chain5 chain5 chain4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear pulse timing
xmn_chain6 chain6 chain5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear pulse timing
xmp_chain6 chain6 chain5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear pulse timing
xmn_chain7 chain7 chain6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clear pulse timing
xmp_chain7 chain7 chain6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear pulse timing
xmp_cleara clear_pu chain4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears the flag after capture
xmp_clearb clear chain7 clear_pu vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clears the flag after capture
xmn_cleara clear chain4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the flag after capture
xmn_clearb clear chain7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the flag after capture

* FIRST CAPTURE FLIP-FLOP
xmn_first_in flag capture_b first_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate
xmp_first_in flag capture first_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate
xmn_first_master first_master_b first_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmp_first_master first_master_b first_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xmp_first_mkeep first_mk_p first_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper
xmp_first_mkeepx first_master capture_b first_mk_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper
xmn_first_mkeepx first_master capture first_mk_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper
xmn_first_mkeep first_mk_n first_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper
xmn_first_mid first_master_b capture first_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input gate
xmp_first_mid first_master_b capture_b first_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input gate
xmn_first_slave first first_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmp_first_slave first first_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xmp_first_skeep first_sk_p first vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper
xmp_first_skeepx first_slave capture first_sk_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper
xmn_first_skeepx first_slave capture_b first_sk_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper
xmn_first_skeep first_sk_n first vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper

* SECOND CAPTURE FLIP-FLOP
xmn_second_in first capture_b second_master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate
xmp_second_in first capture second_master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master input gate
xmn_second_master second_master_b second_master vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmp_second_master second_master_b second_master vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xmp_second_mkeep second_mk_p second_master_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper
xmp_second_mkeepx second_master capture_b second_mk_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper
xmn_second_mkeepx second_master capture second_mk_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper
xmn_second_mkeep second_mk_n second_master_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ master keeper
xmn_second_mid second_master_b capture second_slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input gate
xmp_second_mid second_master_b capture_b second_slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave input gate
xmn_second_slave second second_slave vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmp_second_slave second second_slave vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xmp_second_skeep second_sk_p second vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper
xmp_second_skeepx second_slave capture second_sk_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper
xmn_second_skeepx second_slave capture_b second_sk_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper
xmn_second_skeep second_sk_n second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper

* LOCK WINDOW OUTPUT
xmn_lockwina lockwin first_slave lockwin_pd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a logic input
xmn_lockwinb lockwin_pd second_slave vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives a logic input
xmp_lockwina lockwin first_slave vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a logic input
xmp_lockwinb lockwin second_slave vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives a logic input

.ends pfd
