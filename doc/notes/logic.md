# Logic

## Design

The logic is synthesisable SystemVerilog in rtl/, one module a file. It runs on three clocks, each with its own reset_sync (asynchronous assertion, release after two edges of its own clock):

| Domain | Clock | Modules |
|---|---|---|
| reference | ref_clk | ref_divider (cfg_clk = reference / 2, and a reference / 8 toggle for the watchdog) |
| logic | cfg_clk | regs, sequencer, band_search, trim, trim_table, lock_detect |
| tap64 | tap64 | tap_counter, ref_watchdog |

Crossings use a two-flop synchroniser (module synchronizer). The count of tap64 crosses as a bus without synchronisers, because it is held steady whenever the logic reads it (see below). lockwin is sampled by one flop on cfg_clk, since the detector changes it just after the falling reference edge, half a logic cycle before the sampling edge.

### Sequence

The sequencer starts after reset, after pd is written off and after a CTRL write with start set.

1. Bias settle, 64 logic cycles (128 reference cycles), with hold high and div_rst low.
2. Band search (below), still in hold. The divide chain runs, so tap64 counts the oscillator.
3. The chosen band and its trim settle for 4 logic cycles.
4. div_rst is pulsed high for 2 logic cycles.
5. Release. div_rst falls on a rising edge of cfg_clk and hold on the next falling edge of cfg_clk, just after a rising reference edge, one reference period after div_rst. The analog top does not retime them (pending row review_r3_2_analog), so the detector misses that reference edge and its first comparison has the feedback early. This drives vctrl toward a rail before the loop pulls in. The model retimes both, so its pull-in after release is shorter than the chip's.
6. Lock wait and lock watch. lock_detect is enabled from the release on.

| State | hold | div_rst | lock_detect | Leaves for |
|---|---|---|---|---|
| OFF | high | high | off | BIAS when pd is low |
| BIAS | high | low | off | SEARCH after 64 logic cycles |
| SEARCH | high | low | off | CHOICE, or FAILED on cal_fail |
| CHOICE | high | low | off | RELEASE after 4 logic cycles |
| RELEASE | high | high | off | RUN after 2 logic cycles |
| RUN | low | low | on | REGAIN on a loss of lock with recal_on_loss set |
| REGAIN | low | low | on | RUN when lock returns, SEARCH 512 reference cycles after lock fell |
| FAILED | high | low | off | only through pd, start or a lost reference |

pd takes priority over every other transition. It sends the sequencer to OFF with cal_done and cal_fail cleared and the divide chain held in reset, because the chain's dynamic nodes drift to mid-supply once the oscillator stops. Leaving pd runs the whole sequence from the bias settle. A start write goes to BIAS from any state. A lost reference (the synchronised watchdog flag, on its rising edge) goes to SEARCH at once.

When the search raises cal_fail the sequencer stops in hold, so the loop is never released and lock cannot assert.

### Loss of lock

With recal_on_loss set, a loss of lock leaves the loop closed and lock_detect running in REGAIN. If lock returns within 512 reference cycles of its fall, the sequencer goes back to RUN and nothing else changes. Otherwise it opens the loop and searches again, which takes about 35 µs to the next lock. The timer counts logic cycles from the cycle on which lock fell, so a search starts exactly 512 reference cycles after the fall, and hold rises one reference period later. Lock can return only on a logic edge, so the last return that avoids a search comes 510 reference cycles after the fall. Clearing recal_on_loss during the wait ends it without a search.

The loop pulls back in from an ordinary phase hit by itself. In the model a 0.5 ns reference step drops lock 49 ns later and lock returns 0.55 µs after the step, which includes the 64 quiet reference cycles that lock_detect needs. We chose 512 cycles (4.1 µs at 125 MHz), twice the acquisition budget. A reference that has moved beyond the band's reach then finds a new band about 4 µs later than an immediate search would. Without recal_on_loss the loop is never reopened by a loss of lock.

### Band search

Band 15 is the fastest band. The search starts at band 8 and tests one bit a step, MSB first. After each band change the oscillator settles for 16 logic cycles, then a window of 512 logic cycles (1,024 reference cycles) is counted. The target is 512. A count below 512 reads slow and keeps the bit under test set, and otherwise the bit is cleared.

The count handover works as follows:

- The logic raises window. tap_counter synchronises it into the tap64 domain and counts every tap64 edge while it is high.
- At the end of the window the logic drops window and waits until active (the gate as seen in the tap64 domain, synchronised back) has fallen. The count is then steady, and it is read.
- If active never rose during the window, tap64 did not run and the count reads as zero.

Every count is kept with its band code. After four steps the search ends between band B (read slow) and band B + 1 (read fast), both of which were counted, and the one whose own count is nearer 512 is chosen. Ties go to the lower band. Band 0 is never counted by the four steps, so when the search ends there it counts band 0 once more over 256 logic cycles (512 reference cycles, target 256) and doubles the count.

cal_fail is raised when band 0 still reads fast, or band 15 still reads slow, by more than one band step. The step is measured from two other counted bands (bands 1 and 2 at the bottom, half the span of bands 12 and 14 at the top) rather than from the end band itself. A first version took the step from the end band and its neighbour, so an end count that read high also shrank the step it was judged by, and the ±2 counts of the doubled band 0 count were enough to flip cal_fail for a target half a step beyond band 0.

In band override mode the search counts the override band once and takes it, so the trim still sees its count error.

### Trim

The trim code is looked up in trim_table by the chosen band's count error (count minus 512, clipped to −16..15) and the band, and held until the next search. TRIM_OVR.trim_ovr_en replaces it with TRIM_OVR.trim.

rtl/trim_table.sv is written by model/trim_table.py from the model bench's block measurements (benches/block_figures.py, measured.json) at tt, ss_hot and ff_cold. For each corner, band and count error it finds where the loop settles on that band's curve (the frequency is the band's VCM frequency times 512 / count) and reads Kvco there. Band 8 is measured at nine points along the control range, and its monotone cubic is mapped onto every other band through 1/f², as the block measurement does. The code is the one that brings the main pump current times Kvco back to 24 µA times 150 MHz/V, with codes 1.104 apart and code 4 at 1.0.

Kvco at 4 GHz differs by about three codes between the corners, so a table of the error alone would leave the loop gain at ss_hot up to about 30% high. The chosen band tells the corners apart, because only bands whose VCM frequency lies within 3.85 to 4.15 GHz can be chosen, and those differ between corners. Where corners share a band, the entry takes the code midway between their highest and lowest ideal codes. A first table took the mean over corners from a cubic fitted to three points a band, which read Kvco 7% low in band 9 at tt and, with ff_cold's flatter curves in the mean, put that band at code 5 where tt needs 2.9, so the model's loop bandwidth reached 2.53 MHz (model analysis note).

Against the three tuning curves the table leaves the code within −1.3 to +1.0 steps of the ideal for every band in use at count errors of −4, 0 and +4 (loop gain −12% to +10%). The committed table came from runs build/h4/vco_tt, build/h4/vco2_ss_hot and build/h4/vco2_ff_cold (schematic). The last two ran through a development configuration that adds tspc_div2 to the vco bench's cells, which the reworked bench needs.

### Lock detection and the watchdog

lock_detect asserts lock after 32 consecutive logic cycles with lockwin low and drops it after 2 consecutive cycles with lockwin high. Since lockwin holds the last two reference cycles' decisions, each logic cycle sees both of its reference cycles.

ref_watchdog runs on tap64 from rst_n alone. It synchronises the reference / 8 toggle and flags lost after 8 tap64 cycles without a change. The logic clock stops with the reference, so the flag gates the pins directly:

- lock (pin) is the detector's lock with lost low.
- cal_fail (pin) is the search's cal_fail, or lost before calibration has finished. With no reference from reset the logic stays in reset, and cal_fail rises from lost alone.

When the reference comes back, the logic sees lost through a synchroniser, sets STATUS.lost and searches again at once, with or without recal_on_loss.

### Output tap

The output mux has no synchroniser, so regs gates out_en around every change of sel. out_en falls one logic cycle before sel moves, and rises 2 logic cycles (4 reference cycles) after it, which is at least 4 cycles of any tap, the reference included. Reference bypass selects sel = 3 through the same gating.

This does not keep runt pulses off clk_out. out_en is taken by the mux as it comes, and the logic cannot place its edges in the low phase of a 4 GHz tap, so the last pulse before out_en falls and the first after it rises can be cut short. The model shows both (see the results). The enable has to be retimed on the selected tap inside the output buffer, and the model's buffer has to follow.

## Registers

The port is synchronous to cfg_clk. A write is taken on the rising cfg_clk edge with reg_we high, and reg_rdata is registered, so it shows the addressed register one cycle after reg_addr.

| Address | Register | Bits |
|---|---|---|
| 0 | CTRL | [1:0] mode (0 normal, 1 reference bypass, 2 band override), [2] pd, [3] recal_on_loss, [4] start (self-clearing, reads 0) |
| 1 | TAP | [1:0] out_sel (0 4.0 GHz, 1 2.0 GHz, 2 1.0 GHz) |
| 2 | BAND_OVR | [3:0] band, reset 8 |
| 3 | TRIM_OVR | [2:0] trim, reset 4, [3] trim_ovr_en |
| 4 | STATUS | [0] lock, [1] lost (sticky, cleared by start), [2] cal_done, [3] cal_fail |
| 5 | BAND | [3:0] band found |
| 6 | COUNT | [7:0] last count |
| 7 | COUNT | [1:0] last count [9:8] |

Reset values are zero unless given. pd stops the sequencer in hold with lock low, and cfg_clk keeps running from ref_clk. Leaving pd starts the sequence from the bias settle. recal_on_loss sets the response to a loss of lock (see Loss of lock).

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_clk | input | buffered reference, never stopped by pd |
| rst_n | input | asynchronous reset, active low |
| tap64 | input | oscillator / 64 |
| lockwin | input | detector's wide-error flag |
| reg_addr[2:0], reg_wdata[7:0], reg_we | input | register write port |
| cfg_clk | output | reference / 2 |
| hold, div_rst | output | loop hold and divider reset, taken by the analog top as they come (retimed in the model only) |
| band[3:0], trim[2:0] | output | bank code and pump trim |
| sel[1:0], out_en, pd | output | output mux, its enable and power-down |
| reg_rdata[7:0] | output | register read port |
| lock, cal_fail | output | status |

## Simulation

model/cosim.py compiles rtl/ with a timescale wrapper (model/swavelo_logic_cosim.sv) into the run folder and returns subckt swavelo_logic_cosim, with explicit bridges (1 ps delays, 50 ps output edges) and d_cosim with a 1 ps delay. A small counter deck showed 14 ps from a clock crossing to the output crossing with these settings. d_cosim gives the Verilog no event for an input that already sits at its level at time 0, so a reset held low from the start never reached the flops. The wrapper therefore holds its reset input high for the first picosecond, which gives the falling edge of a power-up reset.

The reset test (tb/reset_tb.sv) applies rst_n three times, with the reference held low and tap64 running, with both held, and with both running. It counts every output bit that is unknown in reset, 50 ns after and 2 µs after the release.

## Logic bench

benches/logic.py (bench logic) prints every case with pass or fail, then logic.failures, logic.cases and logic.reset_unknowns. A failed case is counted in logic.failures for its row to judge, and the bench exits non-zero only when a simulation cannot run.

Cases that need no loop run in Icarus on tb/swavelo_logic_tb.sv, whose behavioural oscillator takes each band's frequency at VCM from the model's fitted curves (model/params). Its tap64 stops high while div_rst or pd is high. Its lockwin marks a steady phase error against the model's detector threshold, ORed over two cycles and changed after the falling reference edge, and a second error can be applied over a set span. The reference can stop, or pause once for a set time.

The cold starts, the first detector pulse, the taps against div_rst, a second reference stop, the tap change, a power-down and the loss-of-lock cases run in the model (model/macro.py) with the logic in d_cosim. The 121.9 and 128.1 MHz cold starts write recal_on_loss at 0.1 µs and go on past lock:

- At 121.9 MHz the reference moves to 128.1 MHz at 38.5 µs. Band 6, in use, reaches 119.8 to 124.0 MHz (reference equivalent, across the op-amp's output range at tt), so lock cannot return without a search. The bench adds freq_step and freq_step_time to the reference model's card for this, and the run writes no register after the move, because macro.py places writes on the unmoved edges.
- At 128.1 MHz the reference steps 0.5 ns later at 37.0 µs. pd is then written at 43 µs and cleared at 83 µs. 40 µs is longer than a search on a stopped tap64 would take to raise cal_fail.

| Case | What is checked |
|---|---|
| search_045_step_from_centre | target 0.45 step above band 7 finds band 7, at each corner's curves |
| search_just_below_even_band | target 0.1 step below band 8 finds band 8 |
| search_between_bands_0_and_1 | target 0.4 step above band 0 finds band 0, no cal_fail |
| search_band_0_within_reach | target 0.5 step below band 0 finds band 0, no cal_fail |
| search_beyond_band_0, search_beyond_band_15 | 1.5 steps beyond the end, cal_fail, never released, no lock |
| lockwin_1ns_both_signs, lockwin_300ps_both_signs | steady errors of ±1 ns never lock, ±300 ps lock |
| reference_stopped_in_lock | lock low within 200 ns of the last reference edge |
| reference_absent_from_reset | cal_fail within 5 µs, no lock |
| tap64_counted_in_hold | first count 512 ± 2 with hold high and div_rst low |
| release_order | hold falls one reference period after div_rst |
| power_down_by_writes | pd follows CTRL, hold high and lock low in pd, lock again after, cfg_clk at least 60 edges in every microsecond |
| reference_bypass, band_override, trim_override, tap_change_gated | each mode, and out_en low across every sel change for 4 reference cycles after it |
| loss_of_lock_recal_off | a 1 ns error in lock drops lock within 64 ns, and the loop is never reopened |
| loss_of_lock_recal_on | the same with recal_on_loss, and hold rises 513 reference cycles after lock fell (the search at 512, hold one period later) with a band change after it |
| regain_at_510_cycles | with recal_on_loss, an error that ends so that lock returns 510 reference cycles after its fall, and no search |
| regain_at_512_cycles | the same with lock back at 512 cycles, and the search starts |
| lost_reference_searches_at_once | with recal_on_loss, a 400 ns gap in the reference in lock reopens the loop within 16 reference cycles of its return |
| tap_change_no_runt | model clk_out through writes of every tap and bypass, no pulse under 80% of its tap's half period |
| power_down_in_model | pd written on and off in the model, tap64 still in pd, cfg_clk never longer than 17 ns a period |
| cold_start_121_9_mhz, _125_0_, _128_1_ | model lock within 45 µs, band as the search rule gives on the model's curves (or its neighbour within a count of a tie), main pump current times Kvco at the lock point within 15% of nominal, no cal_fail before lock |
| first_pulse_* | the first detector pulse after release, printed |
| taps_obey_div_rst | model taps run in hold during the search and stay still inside div_rst |
| model_reference_stopped_in_lock | the model's lock pin low within 200 ns of the last reference edge |
| phase_step_no_search | model, 0.5 ns step in lock with recal_on_loss: lock falls, returns within 5 µs of the step, hold never rises, the band never changes, no cal_fail |
| pd_in_lock_recal | model, pd for 40 µs in lock with recal_on_loss: hold high and lock low in pd, no cal_fail from pd to the end, lock within 45 µs of pd falling |
| loss_searches_again | model, reference moved beyond the band's reach with recal_on_loss: hold rises 512 to 516 reference cycles after lock falls, lock within 45 µs of the move in the band the rule gives for the new reference, no cal_fail |

## Results

Run build/logic_final: `signoff sim signoff/swavelo.toml logic --out build/logic_final` on 2026-12-22, on commit bb0401a. The bench takes no kit corner. The model runs use model/params/tt.json, and the Icarus search cases the curves of tt, ss_hot and ff_cold. The bench took 262.3 s of CPU (user and system, its own count, on an Intel Xeon Processor @ 2.00GHz with other jobs on the machine) and 2.8 minutes of wall time, nearly all of it in the four model runs, two at a time. Before the new cases it took 179.3 s (run build/logic_base, the same day, on the previous logic and bench). The extended 121.9 and 128.1 MHz runs now take 88.1 and 109.5 s of ngspice CPU, against 48.5 and 57.1 s.

| Figure | Value |
|---|---|
| logic.failures | 1 |
| logic.cases | 36 |
| logic.reset_unknowns | 0 |

Every Icarus case passed. The search cases placed the reference, at tt, at 123.610 MHz (0.45 step above band 7), 124.182 MHz (0.1 step below band 8), 115.860 MHz (between bands 0 and 1), 114.965 MHz (0.5 step below band 0), 113.971 MHz (1.5 steps below band 0) and 136.159 MHz (1.5 steps above band 15), and every corner found the band expected. Lock fell 168 ns after the last reference edge, cal_fail rose 176 ns after reset with no reference, and a 1 ns error in lock dropped lock 36 ns after it appeared.

| Loss-of-lock case (Icarus) | Result |
|---|---|
| loss_of_lock_recal_off | loop never reopened |
| loss_of_lock_recal_on | hold rose 513.0 reference cycles after lock fell, then the search changed the band |
| regain_at_510_cycles | lock back 510.0 reference cycles after its fall, loop never reopened, no band change |
| regain_at_512_cycles | lock back 512.0 cycles after its fall, hold rose on the next falling edge and the search ran |
| lost_reference_searches_at_once | loop reopened 5.5 reference cycles after the reference came back from a 400 ns gap |

Model runs with the logic in d_cosim:

| Case | Result |
|---|---|
| cold_start_121_9_mhz | lock 36.95 µs after reset, band 6 as the rule gives, trim 5, pump current times Kvco 1.119 of nominal |
| cold_start_125_0_mhz | lock 36.09 µs, band 8 (the rule gives 9, within a count of the tie), trim 6, 1.050 of nominal |
| cold_start_128_1_mhz | lock 35.17 µs, band 11, trim 2, 0.950 of nominal |
| first_pulse_121_9_mhz | UP 1,293 ps, 4.26 ns after hold opens |
| first_pulse_125_0_mhz | UP 1,336 ps, 4.16 ns after hold opens |
| first_pulse_128_1_mhz | UP 1,288 ps, 4.07 ns after hold opens |
| taps_obey_div_rst | 435 tap64 edges in hold from 2 to 9 µs, none inside div_rst |
| model_reference_stopped_in_lock | lock low 165 ns after the last reference edge |
| power_down_in_model | pd from 866 to 1,010 ns, one tap64 rise to its reset level in it and no other edge, cfg_clk period 16.0 ns throughout |
| phase_step_no_search | step at 37.003 µs, lock low 49 ns later, lock again 0.549 µs after the step, hold never rose, band 11 throughout, no cal_fail |
| pd_in_lock_recal | pd from 43.016 to 83.016 µs with lock high at entry, hold high and lock low in pd, no cal_fail, lock again 35.129 µs after pd fell |
| loss_searches_again | reference moved to 128.1 MHz at 38.5 µs, hold rose 513.0 reference cycles after lock fell, lock again 38.158 µs after the move in band 11 as the rule gives, no cal_fail |
| tap_change_no_runt | fail: pulses of 54, 66 and 30 ps on the 4.0 GHz tap (sel 0) at 82, 674 and 770 ns, and of 400 ps on the 1.0 GHz tap (sel 2) at 530 ns |

The first pulse is UP (the reference leads), as the model's retiming of the release makes it, and its width is the chain delay plus the detector's reset delay. The miss in tap_change_no_runt stays listed until the output buffer retimes its enable.

We also ran the bench's three loss-of-lock cases in the model against the previous sequencer, which searched at once (same bench, run in a scratch copy of the tree). phase_step_no_search failed with hold reopened and a new search under way, loss_searches_again failed with the search 3.0 reference cycles after lock fell, and pd_in_lock_recal failed because lock was still low at pd, 6 µs into that search. In Icarus, loss_of_lock_recal_on, regain_at_510_cycles and regain_at_512_cycles failed against it as well, and lost_reference_searches_at_once passed.

## Synthesis

`make logic_synth` (Yosys read_slang, synth, dfflibmap and abc on sky130_fd_sc_hd tt_025C_1v80) maps the logic to 1,413 cells with 227 flip-flops and no latches, 12,718 µm² of cell area. check reports no problems. Before the wait (one more timer bit and one more state) the same script gave 1,380 cells, 224 flip-flops and 12,414 µm². The hold flop on the falling cfg_clk edge maps to a set flop with an inverted clock.

The flow bench on this logic (`signoff sim signoff/swavelo.toml flow --out build/logic_flow`, same commit) met every row: setup slack 0.861 ns at the slow corner and 2.787 ns at the fast one, hold slack 0.390 and 0.158 ns, no route violations, 63,199 µm² of die, 1,745 cells and 1.434 mW at tt. It needed one antenna diode after detailed routing, which the flow now handles (flow note).

## Design failures

- cal_fail at the ends of the bank was first judged against the step between the end band and its neighbour, which shares the end band's count error. A target 0.5 step below band 0 then raised cal_fail, and one 1.5 steps below did not. The step is now taken from two other counted bands.
- The first three-corner trim table kept the band only where each corner put it half a step from its own mean, which no band met, and the error-only table left ss_hot's loop gain about 30% high. The table now lets the chosen band stand for the corners that can choose it.
- The first model cold starts searched again after every release. The model's taps swept through every cycle while div_rst brought the count back to zero, so tap64 chattered, the watchdog counted 8 cycles without a reference change and flagged lost. The model now holds its taps high in div_rst. The logic was not changed.
- The reset test first left every output unknown with the reference held low, because rst_n was low from time 0 and gave the flops no falling edge. The testbench now drives rst_n from unknown to low at time 0, as at power-up, and the d_cosim wrapper does the same for the model.
- With recal_on_loss set, every loss of lock first started a new search at once. A model run at tt outside CI moved the reference 0.5 ns in lock, lock fell four reference cycles later, and lock returned 35 µs later in the same band (design review, R4-11). The loop alone pulls back in within 0.55 µs. The sequencer now waits 512 reference cycles for lock to return, and phase_step_no_search gets lock back 0.549 µs after the step with no search.
- The first flow run on the sequencer with the wait (build/logic_flow_failed) stopped in detailed routing with DRT-0218. One net needed an antenna diode after the first routing pass, and the second pass, still run with `-no_pin_access`, found no access points for it. A pre-route hook now drops that argument after the first pass (flow note), and build/logic_flow met every row.
