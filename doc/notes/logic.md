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

The sequencer starts after reset, after power-down is written off, after a CTRL write with start set, and again when a lost reference or (with recal_on_loss set) a loss of lock is seen.

1. Bias settle, 64 logic cycles (128 reference cycles), with hold high and div_rst low.
2. Band search (below), still in hold. The divide chain runs, so tap64 counts the oscillator.
3. The chosen band and its trim settle for 4 logic cycles.
4. div_rst is pulsed high for 2 logic cycles.
5. Release. div_rst and the hold request fall on the same logic edge. hold leaves a flop on the falling edge of cfg_clk, so it falls one reference period after div_rst. The analog top retimes div_rst to the next rising reference edge and hold to the falling edge after it, so the first comparison is the next reference edge against the first feedback edge.
6. Lock wait. lock_detect is enabled from the release on.

When the search raises cal_fail the sequencer stops in hold, so the loop is never released and lock cannot assert.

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

When the reference comes back, the logic sees lost through a synchroniser, sets STATUS.lost and searches again.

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

Reset values are zero unless given. pd stops the sequencer in hold with lock low, and cfg_clk keeps running from ref_clk. Leaving pd starts the sequence from the bias settle.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_clk | input | buffered reference, never stopped by pd |
| rst_n | input | asynchronous reset, active low |
| tap64 | input | oscillator / 64 |
| lockwin | input | detector's wide-error flag |
| reg_addr[2:0], reg_wdata[7:0], reg_we | input | register write port |
| cfg_clk | output | reference / 2 |
| hold, div_rst | output | loop hold and divider reset, retimed by the analog top |
| band[3:0], trim[2:0] | output | bank code and pump trim |
| sel[1:0], out_en, pd | output | output mux, its enable and power-down |
| reg_rdata[7:0] | output | register read port |
| lock, cal_fail | output | status |

## Simulation

model/cosim.py compiles rtl/ with a timescale wrapper (model/swavelo_logic_cosim.sv) into the run folder and returns subckt swavelo_logic_cosim, with explicit bridges (1 ps delays, 50 ps output edges) and d_cosim with a 1 ps delay. A small counter deck showed 14 ps from a clock crossing to the output crossing with these settings. d_cosim gives the Verilog no event for an input that already sits at its level at time 0, so a reset held low from the start never reached the flops. The wrapper therefore holds its reset input high for the first picosecond, which gives the falling edge of a power-up reset.

The reset test (tb/reset_tb.sv) applies rst_n three times, with the reference held low and tap64 running, with both held, and with both running. It counts every output bit that is unknown in reset, 50 ns after and 2 µs after the release.

## Logic bench

benches/logic.py (bench logic) prints every case with pass or fail, then logic.failures, logic.cases and logic.reset_unknowns. Cases that need no loop run in Icarus on tb/swavelo_logic_tb.sv, whose behavioural oscillator takes each band's frequency at VCM from the model's fitted curves (model/params/tt.json). Its tap64 stops high while div_rst or pd is high, and its lockwin marks a steady phase error against the model's detector threshold, ORed over two cycles and changed after the falling reference edge. The cold starts, the first detector pulse, the taps against div_rst, a second reference stop, the tap change and a power-down run in the model (model/macro.py) with the logic in d_cosim. A failed case is counted in logic.failures for its row to judge, and the bench exits non-zero only when a simulation cannot run.

| Case | What is checked |
|---|---|
| search_045_step_from_centre | target 0.45 step above band 7 finds band 7 |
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
| tap_change_no_runt | model clk_out through writes of every tap and bypass, no pulse under 80% of its tap's half period |
| power_down_in_model | pd written on and off in the model, tap64 still in pd, cfg_clk never longer than 17 ns a period |
| loss_of_lock_recal_off, loss_of_lock_recal_on | a 1 ns error in lock drops lock within 64 ns, and only with recal_on_loss does the loop reopen and search |
| cold_start_121_9_mhz, _125_0_, _128_1_ | model lock within 45 µs, band as the search rule gives on the model's curves (or its neighbour within a count of a tie), main pump current times Kvco at the lock point within 15% of nominal, no cal_fail |
| first_pulse_* | the first detector pulse after release, printed |
| taps_obey_div_rst | model taps run in hold during the search and stay still inside div_rst |
| model_reference_stopped_in_lock | the model's lock pin low within 200 ns of the last reference edge |

## Results

Run build/h4/signoff_logic (`signoff sim` on a development configuration with the logic bench, model parameters model/params/tt.json). The Icarus cases use the model's curves at tt only, because no other corner's parameters existed. The bench took 169 s of CPU (user and system) and 2 minutes of wall time, nearly all of it in the four model runs, which run two at a time.

| Figure | Value |
|---|---|
| logic.failures | 1 |
| logic.cases | 30 |
| logic.reset_unknowns | 0 |

Every Icarus case passed. The search cases placed the reference at 123.424 MHz (0.45 step above band 7), 124.054 MHz (0.1 step below band 8), 114.855 MHz (between bands 0 and 1), 113.875 MHz (0.5 step below band 0), 112.785 MHz (1.5 steps below band 0) and 137.666 MHz (1.5 steps above band 15). Lock fell 168 ns after the last reference edge, cal_fail rose 176 ns after reset with no reference, and a 1 ns error in lock dropped lock 36 ns after it appeared.

Model runs with the logic in d_cosim:

| Case | Result |
|---|---|
| cold_start_121_9_mhz | lock 36.96 µs after reset, band 6 as the rule gives, trim 5, pump current times Kvco 1.083 of nominal |
| cold_start_125_0_mhz | lock 36.01 µs, band 9, trim 4, 1.024 of nominal |
| cold_start_128_1_mhz | lock 35.15 µs, band 11, trim 3, 0.996 of nominal |
| first_pulse_121_9_mhz | UP 1,165 ps, 4.26 ns after hold opens |
| first_pulse_125_0_mhz | UP 1,100 ps, 4.16 ns after hold opens |
| first_pulse_128_1_mhz | UP 1,112 ps, 4.06 ns after hold opens |
| taps_obey_div_rst | 435 tap64 edges in hold from 2 to 9 µs, none inside div_rst |
| model_reference_stopped_in_lock | lock low 163 ns after the last reference edge |
| power_down_in_model | pd from 866 to 1,010 ns, no tap64 edge in it after the first 20 ns, cfg_clk period 16.0 ns throughout |
| tap_change_no_runt | fail: a 106 ps high pulse on the 2.0 GHz tap when out_en rose at 370 ns, and a 74 ps pulse on the 4.0 GHz tap when out_en fell at 770 ns |

The first pulse is UP (the reference leads), as the release intends, and its width is the chain delay plus the detector's reset delay. The miss in tap_change_no_runt stays listed until the output buffer retimes its enable.

## Synthesis

Yosys (read_slang, synth, dfflibmap and abc on sky130_fd_sc_hd tt_025C_1v80) maps the logic to 1,371 cells with 224 flip-flops and no latches, 12,493 µm² of cell area. check reports no problems. The hold flop on the falling cfg_clk edge maps to a set flop with an inverted clock.

## Design failures

- cal_fail at the ends of the bank was first judged against the step between the end band and its neighbour, which shares the end band's count error. A target 0.5 step below band 0 then raised cal_fail, and one 1.5 steps below did not. The step is now taken from two other counted bands.
- The first three-corner trim table kept the band only where each corner put it half a step from its own mean, which no band met, and the error-only table left ss_hot's loop gain about 30% high. The table now lets the chosen band stand for the corners that can choose it.
- The first model cold starts searched again after every release. The model's taps swept through every cycle while div_rst brought the count back to zero, so tap64 chattered, the watchdog counted 8 cycles without a reference change and flagged lost. The model now holds its taps high in div_rst. The logic was not changed.
- The reset test first left every output unknown with the reference held low, because rst_n was low from time 0 and gave the flops no falling edge. The testbench now drives rst_n from unknown to low at time 0, as at power-up, and the d_cosim wrapper does the same for the model.
