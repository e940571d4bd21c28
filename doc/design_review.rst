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
     - Stretch rows filter_area_ratio and filter_area_ratio_same_current (model bench), with tests/test_area.py against a hand-computed pair. The datasheet that quotes them is not written yet.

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
     - doc/notes/ci.md keeps each bench's time from the last CI run: 37.3 minutes and 241.4 CPU-minutes of user time, within the 250 CPU-minute budget, with every bench done in under a fifth of its time-out.

