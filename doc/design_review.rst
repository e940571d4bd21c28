Design review
=============

Before any circuit was drawn, the plan was checked by working concrete cases through it at the worst corner. The table keeps each fault that was shown, what was changed, and the test or run that covers it now. A case whose test belongs to work that is not built yet names that work, and stands in signoff/pending until it lands.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - The bandwidth rows first read as the closed-loop bandwidth. The planned loop crosses unity gain at 2.05 MHz with 65 degrees, and its closed-loop -3 dB point is 3.28 MHz, so bandwidth_high failed at every corner.
     - high
     - Loop bandwidth is the open-loop unity-gain frequency (Kan thesis, section 3.4). The closed-loop -3 dB frequency is reported beside it as a stretch row.
     - Model bench (rows bandwidth_low, bandwidth_high, phase_margin and the stretch row closed_loop_bandwidth), with model/loopgain.py tested on an analytic type-2 loop whose closed-loop -3 dB point is 1.15 fc (tests/test_loopgain.py). The bandwidth and margin are also checked against a small-signal run of the model at each lock point.
   * - DR-2
     - With only C2 shorted in hold, the detector and the auxiliary path kept running and formed a type-1 loop that pulled nearby bands to exactly 512 counts, so the search could end a band away.
     - high
     - The detector has a hold input that keeps both flip-flops reset, so both pumps steer to dump and vctrl stays at VCM.
     - Row hold_offset (pump bench, 1,056 cycles in hold with the feedback 1% off): 0.013 mV at tt, 0.029 mV at ss_hot, 0.012 mV at ff_cold (schematic, pump bench runs while designing). The logic bench's case search_045_step_from_centre places the target 0.45 step from a band centre at each corner's fitted curves.
   * - DR-3
     - UP sourced into the integrator's inverting input, which lowers vctrl, while Kvco is positive with the gate of the nfet varactor on the tank. The loop ran to a rail.
     - high
     - One sign chain for every block and the model: Kvco > 0, and on UP the main pump sinks from the inverting input while the auxiliary pump sources into R1 || C1. The main slice takes the detector's UP on its dn inputs.
     - Row lock_typical (loop bench at tt), since a loop of the wrong sign cannot lock: 41.8 ps and 33.6 ps over the last 32 cycles from the early and late starts (schematic, loop bench run while designing, 1.2 us). The vco bench shows Kvco > 0 in every band at every corner. The loop bench's ten reference cycles on transistors from lock, with the reference 200 ps ahead and 200 ps behind, show tap32 gaining on the leading reference at every corner (rows lock_count and lock_correction_sign).
   * - DR-4
     - At the first sizing the proportional node moved 0.5 V per ns, so a 1 ns start clipped the pumps and a single-pair op-amp input, and the clipped response would differ from a linear model by about 24%.
     - high
     - Complementary op-amp input pair, pump compliance of VCM +- 0.35 V budgeted at ss_hot, lock runs started at +-0.6 ns, agreement judged at a 0.25 ns step.
     - The loop bench prints the proportional node's extremes for both starts (prop_up_early_mv, prop_down_late_mv and the others). For a 0.6 ns start they stay within 200 mV of VCM at tt and 263 mV at ff_cold, inside the pumps' compliance of VCM +- 0.49 V at ss_hot (schematic, loop and pump bench runs while designing). The agree bench compares model and transistors at a 0.25 ns step (row model_agreement), where the proportional node stayed within 84 mV of VCM in the tt run of the agree note.
   * - DR-5
     - The four-step search never counted band 0 and could judge a band by another band's count.
     - high
     - Every count is kept, the two bracketing bands are judged on their own counts, and band 0 gets one more 512-cycle count.
     - Logic bench cases (target just below an even band, between bands 0 and 1, beyond band 0, beyond band 15) and the model bench's band 0 case at 121.9 MHz, which counts in lock_time.
   * - DR-6
     - A stopped or missing reference froze the logic with lock high.
     - medium
     - ref_watchdog in the tap64 domain, reset by rst_n alone.
     - Logic bench cases reference_stopped_in_lock and reference_absent_from_reset, and the Icarus reset test run with the reference held low.
   * - DR-7
     - A trim indexed by band read Kvco at the corners wrongly, and the gain budget left out the supply and half a trim step, so the crossover reached 2.54 MHz at ff_cold.
     - high
     - The trim is indexed by the search's final count error, with geometric codes of 1.104, and the gain budget is +-18% with the supply.
     - Rows bandwidth_low, bandwidth_high and phase_margin (model bench) at every corner, at 121.9, 125 and 128.1 MHz with the trim that the logic chose in each cold start.
   * - DR-8
     - At ss_hot the band step grows about 19% while the varactor's reach grows about 1%, so a band found at VCM could need more than the varactor's reach, and vctrl pinned at a rail.
     - high
     - The varactor reaches at least 1.1 local band steps on each side of VCM at every corner, and the /32 chain restarts on the reference edge at which the loop is released.
     - Row varactor_half_span (vco bench, every corner): 1.40 steps at tt, 1.21 at ss_hot, 1.48 at ff_cold (schematic, vco bench runs while designing). The model's cold start at ss_hot with eight release phases is `make release_sweep` (model analysis note).
   * - DR-9
     - The area claim held only against a passive filter driven at the auxiliary current.
     - medium
     - The datasheet counts C1, C4 and the compensation capacitor and prints both area ratios.
     - Stretch rows filter_area_ratio and filter_area_ratio_same_current (model bench), with tests/test_area.py against a hand-computed pair. The datasheet (section Loop filter area) quotes both from the CI run with the arithmetic's inputs, and doc/datasheet.py checks that the netlists give the run's figures.

Second review of the plan
-------------------------

These cases were found by reading the plan and the specification after the first loop was planned. Each line says what holds now.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - The band search counts tap64 while hold keeps the /32 chain in reset, so tap64 never toggles, every window counts 0 and the search ends at band 0 with cal_fail. The watchdog on tap64 is dead as well.
     - high
     - The TSPC chain has its own reset input (div_rst on the analog top), separate from hold. The logic pulses it just before the loop is released.
     - The loop bench counts tap64 with hold high on transistors (hold_tap64_missing, own row tap64_in_hold). The logic counts tap64 with hold high and div_rst low, and the model's taps obey div_rst (logic bench cases tap64_in_hold and taps_obey_div_rst).
   * - R2-2
     - lockwin was cleared by the reference edge on which the logic samples it, so a steady 1 ns error could read as lock, and a logic clock at reference/2 saw only every other cycle.
     - high
     - The detector stores each cycle's width decision and presents the last two cycles' decisions together, changing only after the falling reference edge.
     - pfd block bench with steady 1 ns errors of both signs (own rows lockwin_lead and lockwin_lag). lock_detect reads it on the logic clock, and the logic bench's cases with steady 1 ns errors of both signs and with 300 ps errors hold it.
   * - R2-3
     - No binding row judged clk_out, so a macro whose output dropped pulses at ss_hot and 4.10 GHz could pass.
     - high
     - The output buffer was sized for 4.10 GHz at ss_hot into 100 fF.
     - The loop bench counts full-swing clk_out cycles in lock at every corner (own row clk_out_cycles), and the outbuf block bench runs 4.10 GHz and the 2.0 and 1.0 GHz taps at every corner (own rows).
   * - R2-4
     - Power-down stopped the reference that clocks the logic and cfg_clk, so a register write could not leave power-down.
     - medium
     - refbuf has a second output (ref_clk) for the logic clock and cfg_clk that pd never stops. pd gates only the branch to the detector.
     - refbuf block bench counts ref_clk edges in power-down (own row ref_clk_in_power_down). The logic bench's power_down case enters and leaves power-down by register writes with cfg_clk running.

Third review of the plan
------------------------

These cases were found by reading the revised plan for the logic, the model and the corners after the first loop had run.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3-1
     - The search and cal_fail ran the opposite way to the bank, which is fastest in band 15, so at ff_cold a band 0.34 step from the target raised cal_fail and one 1.6 steps off was released.
     - high
     - One direction everywhere: band 15 is fastest, a count below 512 reads slow and sets the bit under test, and cal_fail rises when band 0 still reads fast or band 15 still reads slow by more than one band step.
     - Logic bench cases at both ends of the bank (between bands 0 and 1, beyond band 0, beyond band 15) with the model's oscillator fitted to the transistor curves of each corner.
   * - R3-2
     - div_rst and hold left logic flops on the same clock, so the first feedback edge after release raced hold at the detector.
     - medium
     - div_rst falls on a rising reference edge and hold on the next falling one, both retimed by the reference.
     - The model retimes both and the logic bench and model bench print the first detector pulse after release (UP, about the chain's delay long, at every corner). The transistor top does not retime them yet (pending row review_r3_2_analog).
   * - R3-3
     - The agreement step came before the preset had settled, so a 3.4 MHz gap between the model's curve and the transistors failed the 20% row with perfect dynamics.
     - high
     - The model starts from the transistor run's state just before the step, and each response is taken from its own error before the step.
     - Agree bench, row model_agreement, and the project row agree_preset_error: a 5 MHz error in the model's tuning curve moves step_error_pct by 0.000 points, because the model's start frequency comes from the transistor run itself.
   * - R3-4
     - A lockwin threshold that timed the whole UP pulse would count the reset overlap, which grows at ss, and never assert lock there.
     - medium
     - The detector times only the interval when UP or DN alone is high.
     - Rows lockwin_lead, lockwin_lag and lockwin_quiet (pfd_bench) at every corner, and the model's detector takes the measured threshold.
   * - R3-5
     - The added benches did not fit CI's time, and CI failed on a slower machine with loop bench time-outs.
     - medium
     - The loop and agree benches take the specification's two runs at every corner, the pump bench's mismatch samples skip the hold run, the agree bench measures only its lock point, sweeps are make targets, the long decks were cut to what their rows read, and signoff runs six benches at a time.
     - The CI note keeps each bench's time from the last CI run: 37.3 minutes and 241.4 CPU-minutes of user time, within the 250 CPU-minute budget, with every bench done in under a fifth of its time-out.


Fourth review of the plan
-------------------------

These cases were found by reading the landed logic, model and corners against the revised plan. R4-7 to R4-11 come from a second reading of the specification and the revised plan alone, which simulated nothing and worked its figures from the plan's values and a linear time-step model of the loop. Cases whose fix belongs to later work stand in signoff/pending under their own key until it lands.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R4-1
     - The vco bench, the model's block runs and the loop bench's band choice read the tank 2 to 4 ns after a kick, while the varactor gates and their coupling capacitors settle over about 90 ns. At ss_hot a two-run estimate put the settled half span at 1.077 band steps against the 1.1 of varactor_half_span, which the bench read as 1.200.
     - high
     - The oscillator deck presets the varactor gates at their running mean, found by two short calibration runs of one band at each control voltage, and takes the rest of the gate shift out along the measured slope, so the vco bench, the model's block runs, the spur bench and the loop bench's band choice read settled points. The bank's units went from 6.4 to 6.1 µm with an 11.3 µm fixed MIM, and the varactor's gate bias from 0.89 to 0.87 vdd.
     - Rows varactor_half_span and the other vco rows from settled points at every corner (1.288 band steps at ss_hot before CI). The crossings ss_cold and ff_hot_low (1.235 and 1.556) are in the corners note with their commands, and the settled, early and 400 ns readings of one point a corner in the oscillator note.
   * - R4-2
     - The settling runs read the loop's static error 2 to 5 ps toward positive against whole-transistor lock runs (tt −7.2 / −4.2 ps against −1.5 / −2.2 ps, ff_cold −9.6 / −9.8 ps against −7.6 / −7.4 ps), because the phase-domain divider gave the detector a tanh edge fitted only to the tap32 driver's 20 to 80% rise. At ff_cold the whole transistor loop sat 0.2 ps inside static_error_loop.
     - high
     - The phase-domain divider stops at div16, which clocks the transistor /32 and /64 stages and tap32 driver (divider_output), so the detector sees the driver's own edge. The settling runs then agree with the whole-transistor runs within 2 ps at tt and ff_cold, and read about −11 ps at ff_cold. The driver's output inverter went from 1.1/2.2 to 1.25/2.5 µm to centre the static error.
     - Rows static_error_loop, lock_typical and lock_corners from the mended settling runs at every corner, with the comparison table in the loop note, and `make lock` at tt for the lock plot.
   * - R4-3
     - The pump bench drives the detector through a 20 fF wire and a stand-in for the TSPC output stage, while the top gives it the reference buffer's 32 ps edge and the tap32 driver's 70 to 90 ps edge. Their zero-charge skews differ by 12 to 29 ps, so static_phase_error and its mismatch samples describe a detector that the loop never drives.
     - medium
     - The pump bench drives the detector through the top's own reference buffer and tap32 driver, loaded as in the top, and its sweep bounds the time step to 20 ps around the pump pulses.
     - Rows static_phase_error and static_phase_error_mismatch on the loop's edges: zero-charge skew −3.74, +2.42 and −6.82 ps at tt, ss_hot and ff_cold against the loop bench's open-loop zeros of −3.12, +3.77 and −7.80 ps (within 1.4 ps), and the ss_hot mismatch samples rerun, within 20.3 ps (pump note).
   * - R4-4
     - A tap change leaves 56 to 100 ps pulses on the model's clk_out, because out_en reaches the mux unretimed. Two CMOS retiming attempts left runts at ss_hot at 4.1 GHz.
     - medium
     - On the 4 GHz path en is retimed in CML by an SCL latch on the buffered tank clock driving a CML gate, and the divided taps and the reference keep CMOS latches on their own clocks.
     - Logic bench case tap_change_no_runt, and outbuf_bench's enable sweep, which counts runts at every corner and at −40 and 125 °C. The third attempt (SCL latches on the tank steering half of the CML pair, CMOS flip-flops and latches on the other taps) left 12 runts at tt and 33 at ss_hot and took the block to 6.35 mW against 6.3 mW, so the block keeps the unretimed enable (24 runts at tt, 43 at ss_hot, 29 at ff_cold). Still missed after three attempts (pending rows logic_bench and review_r4_4, output buffer note).
   * - R4-5
     - A count of CPU-minutes held the drawn prescaler out of main, although the same tree took 72 CPU-minutes on one 8-core machine and 241 on another. The model fault reran the whole model bench at three corners.
     - high
     - CPU time is recorded with the processor's name and no longer gates a part. The drawn prescaler is back on main. fault_circuit_model is aimed at the loop_gain bench, which measures only the 125 MHz lock point's band, pump, op-amp and filter and prints the model's loop gain there (project row bandwidth_lock_point).
     - The CI note gives CI's wall time, CPU time and processor, with each bench's time and the faults' reruns counted.
   * - R4-6
     - The settling runs start 0.6 ns from lock, while the model's cold starts release with a first error of up to 1.11 ns at ss_hot, so the op-amp's slewing and the detector's first cycles at that error have not been run on transistors.
     - medium
     - The settling runs start from the largest first error that the model's release gives at the corner (at least 1.2 ns), and print the proportional node's extremes.
     - Rows lock_start, lock_corners and static_error_loop from the release starts (1.44, 1.76 and 1.21 ns at tt, ss_hot and ff_cold, feedback late, and their mirrors) at every corner, with the proportional node's extremes printed for each start (loop note, release starts). The proportional node reached 437 to 524 mV from VCM, inside the pumps' compliance, and the loop acquired from every start.
   * - R4-7
     - en reaches the gating latch at one fixed phase of the 4 GHz clock for a given die, supply and temperature, and that phase moves by more than a period over the corners, so at some temperature it falls inside the latch's setup window on every tap change.
     - medium
     - en is first taken by a flip-flop on the selected clock's rising edge, so the gating latch has the whole low phase.
     - outbuf_bench sweeps the phase of en over one period of each tap (25 steps of 9.8 ps on the 4 GHz tap) at every corner and at −40 and 125 °C and prints the runts. en is not taken by a flip-flop on the selected clock, since the third attempt, which did so, was not kept (pending row review_r4_7).
   * - R4-8
     - The prescaler runs through hold and has no reset, so the first TSPC stage after release can toggle up to one 2 GHz period later than the model assumes, and the transistor loop can start about 1.6 ns from lock at ss_hot.
     - medium
     - The model's divider starts at a chosen prescaler phase, its release sweep covers that phase, and the settling runs start from the worst release error of each sign with the pumps clipped.
     - `make release_sweep` at ss_hot with prescaler phases 0 and 1 (first comparison 1130.7 and 1631.9 ps, worst lock time at phase 1), the model bench's cold starts at phase 1 for lock_time, and the loop rows from the worst starts. tests/test_model_edges.py checks the first feedback edge's delay at prescaler phases 0.25 and 0.75, and tests/test_lock.py the release starts.
   * - R4-9
     - The loop gain terms stack to +25% and −21% in the plan's arithmetic, against the ±18% it stated.
     - low
     - The gain budget states the measured spread over the three corners and references (1.75 to 2.14 MHz) and the one term outside it, the mirrors' mismatch of about 3%.
     - Rows bandwidth_low and bandwidth_high at every corner. At the crossings the detector deck reruns with a 25-cycle ramp where lockwin has not risen by the end of the 17-cycle one, and the op-amp deck reruns with gmin stepping where source stepping left a transient operating point (the cause of the −124.6 dB). The model bench then gave 1.788 to 2.036 MHz, 61.91 degrees, 41.78 µs and 0.652 ps at ss, −40 °C, and 2.078 to 2.239 MHz, 61.69 degrees, 41.53 µs and 0.549 ps at ff, 125 °C and 1.71 V (`signoff sim signoff/swavelo.toml model --corner ss_hot --at temp=-40` and `--corner ff_cold --at temp=125 --at vdd=1.71`, corners note). The highest crossover, 2.239 MHz, stays below 2.3 MHz.
   * - R4-10
     - With pd set in lock the lock detector would report a loss, and with recal_on_loss set a search on a stopped tap64 would raise cal_fail.
     - low
     - The sequencer gives pd priority over every transition, holds the loop open with cal_fail cleared, and runs the whole start-up when pd is released.
     - Logic bench case pd_in_lock_recal: in the model at 128.1 MHz with recal_on_loss set, pd is held 40 µs in lock, cal_fail stays low and lock returns 35.13 µs after pd falls.
   * - R4-11
     - With recal_on_loss set, a 0.5 ns phase hit in lock starts a whole new search and costs 35 µs of clock, where the loop alone pulls back in within about 0.6 µs.
     - medium
     - A loss of lock with recal_on_loss set waits 512 reference cycles for lock to return before it searches, and a lost reference still searches at once.
     - Logic bench cases with recal_on_loss set, in the model: phase_step_no_search (a 0.5 ns step in lock, lock again 0.549 µs after it, no search) and loss_searches_again (reference moved from 121.9 to 128.1 MHz, search 513 reference cycles after lock fell, lock 38.16 µs after the move, in band 11). Simulator cases regain_at_510_cycles, regain_at_512_cycles and lost_reference_searches_at_once cover the counter's boundary and a lost reference.
   * - R4-12
     - The documents said the analog top retimes the release. It does not, so the first comparison has the feedback early and drives vctrl toward a rail.
     - medium
     - Documents corrected. Retiming pending.
     - Pending row review_r3_2_analog.
