# Analog top and the transistor loop bench

## Top

blocks/swavelo_analog.spice connects the leaf blocks and the three parents (loop_filter, oscillator, divider) and carries the wire load estimates between them. The main pump slice takes the detector's UP on its dn inputs, so a leading reference sinks current from the integrator's inverting input and raises vctrl, while the five auxiliary slices source into R1 || C1. The divider's reset (div_rst) is a port of its own, apart from hold, so tap64 keeps running while the loop is held for the band search. The reference buffer's second output (ref_clk) is a top port for the logic clock and cfg_clk, and pd does not stop it.

## Loop bench

benches/loop.py closes the loop at the corner that signoff gives it. Every step is its own ngspice run in the run folder, and the deck and log of each run keep the name given below.

1. The band is chosen from the oscillator's own frequencies at this corner (runs tune_BAND_MV). The oscillator with its real loads (divider, output buffer, bias) is run at vctrl = VCM through the shared oscillator deck (benches/oscillator_deck.py), starting from band 8 and stepping by the measured band spacing until the band nearest 4.000 GHz is bracketed.
2. The control voltage for 4.000 GHz and Kvco come from the top itself (runs free_MV), free-running with C2 preset by `.ic`, the detector idle and the divider held, at VCM +- 0.1 V in that band.
3. The pump trim is the code that brings the pump current times Kvco back to its nominal product (24 uA at 150 MHz/V), code = 4 - log(Kvco / 150 MHz/V) / log(1.104), rounded and clipped to 0 to 7, as the logic's trim will.
4. A run of the top with the reference held low (align) finds the first feedback edge after div_rst falls and its 20 to 80% rise time at the detector, and a short run (refdelay) finds the reference buffer's delay into the detector. The reference's first edge is then placed 0.6 ns before (early) and 0.6 ns after (late) the first feedback edge at the detector.
5. Two settling runs (settle_early, settle_late) start from the preset band, trim and vctrl, one from each reference. They keep the reference buffer, detector, pumps, pump bias, bias and filter on transistors and take the phase-domain oscillator and divider of benches/scaffold/phase (see the scaffold note). These are fitted to the transistor top at the same corner: Kvco and the vctrl for 4.000 GHz from step 2, the first feedback edge and its rise time from the align run, and the varactor's load on vctrl from an AC run of the transistor varactor at the lock point (varactor).
6. At every corner two short runs on transistors alone start in lock from the same preset and run ten reference cycles, one with the reference's first edge 200 ps ahead of the first feedback edge at the detector (short_ahead) and one 200 ps behind it (short_behind).
7. A last run (hold) counts tap64 with hold high.

With `SWAVELO_WHOLE_LOCK=1` in the environment, step 5 runs the whole top on transistors instead (lock_early, lock_late), and the output figures come from those runs. One such run takes 25 to 45 minutes of CPU here and took 42 minutes at tt on CI's slower machine, over the 30 minutes that the specification allows a run, so CI takes the settling runs at every corner. `make lock` runs the lock runs at tt and plots doc/plots/lock_transient.png from them with doc/plots/plot_lock.py, which also plots a folder of settling runs.

The tank starts from `.ic` at its running common mode with a 1 mA, 100 ps kick, the integrator from `.ic` on both plates of C2, and the SCL latches from `.ic` on their outputs. Hold is high only at the operating point and for the first 100 ps, which resets the detector. The transistor runs use a 10 ps maximum step. The settling runs allow 1 ns, and two edge guards cut the step around every tap32 edge and every buffered reference edge (scaffold note). The whole-transistor lock runs last 1.6 us after release and the settling runs 2.0 us.

The loop's slow closed-loop pole lies near 0.2 fc, so after the overshoot the error creeps toward its static value. In the ss_hot settling runs it did so with a time constant of about 0.46 us, and at 2.0 us the mean over the last 32 cycles still carried about 2 ps of that tail. The loop is faster at tt and ff_cold. The tails of the two starts have opposite signs, so the larger of the two means is never below the settled static error.

The bench prints these figures:

| Figure | Meaning | Run (every corner, CI) | Run with SWAVELO_WHOLE_LOCK=1 |
|---|---|---|---|
| start_phase_error_ps | first error of each start | settle_early, settle_late | lock_early, lock_late |
| phase_error_ps | largest error over the last 32 reference cycles, each start | settle_early, settle_late | lock_early, lock_late |
| static_error_early_ps, static_error_late_ps | magnitude of the mean error over the last 32 reference cycles | settle_early, settle_late | lock_early, lock_late |
| static_error_ps | the larger of the two | settle_early, settle_late | lock_early, lock_late |
| settle_us | the later of the two starts to settle within 50 ps | settle_early, settle_late | lock_early, lock_late |
| prop_up_LABEL_mv, prop_down_LABEL_mv | extremes of the proportional node against VCM | settle_early, settle_late | lock_early, lock_late |
| count_errors | feedback edges missing against the reference edges, plus feedback cycles without 32 tank cycles, both runs | short_ahead, short_behind | short_ahead, short_behind |
| wrong_sign_cycles | cycles whose correction is not positive | short_ahead, short_behind | short_ahead, short_behind |
| correction_first_ps, correction_last_ps | correction in the first and the tenth cycle | short_ahead, short_behind | short_ahead, short_behind |
| out_missed_cycles | clk_out cycles that miss 20% or 80% of vdd, against the tank's own rate | the ten cycles of short_ahead | last 32 cycles of lock_early and lock_late |
| out_duty_pct | clk_out duty cycle | the ten cycles of short_ahead | last 100 ns of lock_early |
| power_mw | whole top at the 4.0 GHz tap into 100 fF | the ten cycles of short_ahead | last 200 ns of lock_early |
| f_lock_LABEL_ghz | locked tank frequency | not printed | lock_early, lock_late |
| hold_tap64_missing | tap64 edges missing with hold high | hold | hold |

The correction of a cycle is half the difference between what tap32 gains on the reference in short_ahead and in short_behind. Each run also carries the preset's own drift, which is common to both and cancels. The CPU time (user and system) of every ngspice run goes to the bench's log.

## Results

The table gives bench runs with the blocks as they stood when the runs started, each with `signoff sim build/h10/dev.toml loop_h10 --corner CORNER --out build/h10/loop_CORNER`. That configuration runs a copy of benches/loop.py that differs only in running two ngspice processes at a time instead of three, because three corners ran at once. The settling figures come from the settling runs, whose reference buffer, detector, pumps, bias and filter are the schematic and whose oscillator and divider are the phase-domain scaffold. Every other figure comes from transistor runs of the schematic. The early start has the reference 0.6 ns ahead of the feedback, the late start 0.6 ns behind.

| Figure | Run | Source | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| band, trim code | tune, free | schematic | 9, 4 | 12, 3 | 6, 5 |
| Kvco in the top (MHz/V) | free | schematic | 154.5 | 169.3 | 133.7 |
| vctrl preset (V) | free | schematic | 0.969 | 0.962 | 0.971 |
| tap32 edge at the detector, 20 to 80% (ps) | align | schematic | 104.0 | 44.6 | 30.0 |
| reference buffer delay (ps) | refdelay | schematic | 179.2 | 231.5 | 140.6 |
| start error, early / late (ps) | settle | scaffold tank and divider | 568.7 / 631.3 | 568.1 / 632.3 | 570.2 / 629.8 |
| worst error over the last 32 cycles, early / late (ps) | settle | scaffold tank and divider | 30.1 / 3.0 | 7.3 / 14.4 | 9.1 / 9.0 |
| static error, early / late (ps, signed) | settle | scaffold tank and divider | -27.5 / +2.0 | +6.3 / +5.1 | +8.4 / +8.2 |
| mean error over the 32 cycles before those, early / late (ps) | settle | scaffold tank and divider | -27.2 / +1.8 | +6.1 / +34.2 | +8.9 / +8.4 |
| settling within 50 ps (us) | settle | scaffold tank and divider | 0.680 | 0.912 | 0.568 |
| proportional node above / below VCM, early start (mV) | settle | scaffold tank and divider | 198.4 / 45.9 | 139.6 / 32.0 | 257.5 / 64.8 |
| proportional node above / below VCM, late start (mV) | settle | scaffold tank and divider | 56.6 / 198.9 | 47.6 / 160.7 | 85.8 / 267.3 |
| count errors | short_ahead, short_behind | schematic | 0 | 0 | 0 |
| wrong-sign cycles | short_ahead, short_behind | schematic | 0 | 0 | 0 |
| correction in the first / tenth cycle (ps) | short_ahead, short_behind | schematic | 1.83 / 12.89 | 0.72 / 12.63 | 3.72 / 13.23 |
| preset drift (ps a cycle) | short_ahead, short_behind | schematic | -2.01 | -5.25 | -4.95 |
| clk_out cycles missed | short_ahead | schematic | 0 | 0 | 0 |
| clk_out duty (%) | short_ahead | schematic | 51.2 | 47.9 | 52.7 |
| power (mW) | short_ahead | schematic | 18.3 | 14.5 | 23.1 |
| tap64 edges missed in hold | hold | schematic | 0 | 0 | 0 |

Every corner locks from both starts, with the right count and sign in the short runs (see the check below on the settling figures). With the faster tap32 edge at ss_hot and ff_cold the static error is 5 to 8 ps, against 45 to 48 ps at ss_hot in the earlier runs with a 107 ps edge (build/h2/final2). At tt the align run still reads a 104 ps edge.

The settling runs do not approach their static error smoothly. The error stops for several hundred ns about 30 to 37 ps from zero and then moves on. The ss_hot late start sat at 35 to 38 ps from 1.0 to 1.7 us and reached 1 to 4 ps only in its last 0.25 us, which is why its mean over the 32 cycles before the last is 34.2 ps. The tt early start reached -30 ps at 0.88 us and stayed between -28 and -34 ps to the end, while the tt late start ended at +2 ps, so the static error at tt (27.5 ps) is that plateau and not a shared offset of both starts. To rule out the edge guards we ran the tt early deck again for 1.2 us with the B-source divider and a 20 ps step everywhere (build/h10/check/slow_early, 520 s of CPU). It did not show the plateau. Its error approached -15 ps smoothly, with a mean of -15.7 ps over its last 32 cycles against -30.4 ps for the guarded run over the same cycles, and single cycles differed by up to 24.6 ps (at 0.62 us). The first 12 cycles agreed within 3.1 ps. The guarded settling run therefore does not reproduce the slow one with the present blocks at tt, although it did with the blocks of the build/h2/final2 runs (scaffold note), and the settling figures in the table must not be quoted as the schematic's until the two agree. The plateaus at ss_hot and ff_cold have not been checked in the same way.

The worst error over the last 32 cycles meets the 50 ps rows at every corner. The static error misses the 10 ps row at tt. The first cycle's correction is small (0.7 ps at ss_hot) because C1, the op-amp and R4 C4 spread the proportional kick over several reference cycles, and it grows to 13 ps by the tenth cycle. The preset drifts by 2 to 5 ps a cycle, so a single short run could not have judged the first cycles (see the design failures).

The ngspice CPU time of each run, user and system, was measured with the machine at a load of 13 to 16 on its 8 cores, which raises it well above a free core's:

| Run | tt (s) | ss_hot (s) | ff_cold (s) |
|---|---|---|---|
| free (two runs) | 72, 70 | 71, 66 | 81, 82 |
| align | 56 | 50 | 68 |
| settle_early, settle_late | 387, 378 | 352, 365 | 377, 392 |
| short_ahead, short_behind | 242, 242 | 223, 217 | 270, 276 |
| hold | 168 | 150 | 185 |
| whole bench, user and system from /usr/bin/time (min) | 27.5 | 25.7 | 29.8 |
| whole bench, wall time (min) | 34.9 | 33.4 | 36.2 |

The settling runs took 350 to 390 s each, against 797 to 828 s for the runs with the B-source divider at ff_cold in the earlier bench and 25 to 45 minutes for a whole-transistor lock run. The tuning, alignment and reference runs take about 4 minutes of CPU in all.

Earlier runs with a slower tap32 edge (build/h2/final2, 107 ps from 20 to 80% at ss_hot) had a static error of 48.3 ps at ss_hot and 30.5 ps at ff_cold. An ss_hot settling run with that edge made five times faster gave -16.9 ps against -50.1 ps (scratch run in build/h2/edge_dev), so most of that error came from the detector answering the slow edge after its vdd/2 crossing, where the error is measured.

The first filter (R1 = 33.5 kohm, C2 = 2.85 pF, main pump at code 0) was run with whole-transistor lock runs of 1.2 us at all three corners, before this bench had its settling runs. Its worst errors over the last 32 cycles were 41.8 and 33.6 ps at tt, 49.0 and 36.6 ps at ss_hot and 32.8 and 30.4 ps at ff_cold (early and late), and its settling within 50 ps took 0.70, 0.88 and 0.59 us. The CI signoff run of that loop with 1.5 us lock runs gave 39.7 and 37.5 ps at tt, and doc/plots/lock_transient.png is its tt pair.

The proportional node stays within the pumps' compliance of VCM +- 0.49 V at ss_hot (pump bench) for a 0.6 ns start, so the transistor response is not clipped (design review DR-4).

## Static phase error

The project row static_error_loop holds the settled loop's mean error over the last 32 reference cycles within 10 ps. We made three attempts, each with its figure:

1. The detector's true and complement outputs were matched within 5 ps (detector note). The pump bench's static phase error did not fall, because the pump switches steer near the rails, not at the outputs' crossing, and a cross-coupled output pair raised it to 41.9 ps at ss_hot.
2. A small gate capacitor on the detector's DN arm node makes DN end 20 to 40 ps after UP, which balances the main slice's charge at the switches' steering point. The pump bench's static phase error fell to 6.2 to 6.7 ps at the three corners, but the loop still settled about 40 ps early at tt and 48 ps early at ss_hot (runs build/h2/final2/CORNER, before attempt 3).
3. A two-inverter driver on tap32 gives the detector a feedback edge as sharp as the reference edge (divider note). The loop's static error became +6.0 ps at ss_hot (build/h13/loop_ss), +9.8 ps at ff_cold and +16.6 ps at tt (build/lead/loop_ff_cold and build/lead/loop_tt, settling runs with the phase-domain tank and divider, both starts within 2.3 ps of each other).

The row stays open at tt with 16.6 ps. The driver is still 2 to 4 ps slower than the reference edge, and the remaining error has the opposite sign to the first loop's, which suggests that the DN offset of attempt 2 now over-corrects at tt.

## Design failures

- The first preset of vctrl came from the oscillator deck after 9 ns. The top then locked 0.12 V higher, and the late start overshot to 240 ps. The varactor gates are AC coupled with a time constant of about 25 ns, and the tank had started 30 mV away from its running common mode, so the frequency drifted for about 100 ns. The preset now comes from the top itself, and every run starts the tank at the common mode measured in the oscillator deck.
- The first free-running runs lost the C2 preset. Hold is high at the operating point to reset the detector, and with only the op-amp output given an `.ic`, the hold switch had equalised both plates of C2. Both plates now get an `.ic`.
- A 5 ps step with about 550 transistors took about 3 s of CPU per ns on the loaded machine, so a 1 us run would have taken close to an hour. We moved to a 10 ps step (25 points per 4 GHz cycle). Trapezoidal integration then reads the tank about 0.4% slow, which moves the lock point in vctrl but not the loop's behaviour, and every step of the bench uses the same step.
- Kvco came out at 155 MHz/V at tt against the 100 MHz/V first planned, which would have put the loop bandwidth near 3 MHz at trim code 4. The bench trimmed the pumps from its own Kvco and picked code 0 (16 uA) at tt and ss_hot, which left no room to correct downward and put the main slice far below its nominal current. The filter was re-sized for 150 MHz/V and 24 uA at code 4 (loop filter note), and the trim now lands at codes 3 to 5.
- The first lock runs of 0.6 us ended before the slow tail of the integrator had settled, with the error still at 68 ps (early start) and 142 ps (late start). At 1.2 us both starts settle, but toward a static phase error of about -36 ps at tt and -40 ps at ss_hot, and the early start at ss_hot ended at 49.0 ps over its last 32 cycles, too close to the 50 ps row. The run was then made 1.5 us long.
- CI on a slower machine hit the bench's 50-minute time-out at tt and ff_cold. One whole-transistor lock run of 1.5 us took 2,450 s of CPU at ff, 125 C, 1.71 V, 3,388 to 3,520 s at ss, -40 C, about 2,760 s at ss_hot, and 42 minutes at tt there. The whole-transistor lock runs were then kept at tt only, and ss_hot and ff_cold took the specification's two runs (phase-domain settling runs and the short transistor runs in lock). Since 42 minutes is over the specification's 30 as well, every corner now takes those two runs, and the lock runs are kept outside CI behind `SWAVELO_WHOLE_LOCK=1`.
- The first short run in lock was a single run with the reference 200 ps ahead, and it read a wrong sign in its first cycle at ss_hot, where tap32 lost 1.3 ps on the reference. The preset is about 1 MHz off the lock point, which makes tap32 drift by about 2 ps a cycle, while the filter delays the proportional kick by several ns, so the first cycle's correction is smaller than the drift. The bench now runs the same preset with the reference 200 ps ahead and 200 ps behind, and half the difference of the two gains is the correction, in which the drift cancels.
- The short run at tt first counted one clk_out cycle missed. The count compared the clk_out cycles with 4.000 GHz times the window, while the correction had pulled the tank to 4.006 GHz, so 335 cycles were expected to be 334. clk_out is now judged against the tank's own mean frequency over the window.
- With the re-centred filter and the detector's output pairs the static error was still 48.3 ps at ss_hot and 30.5 ps at ff_cold in the settling runs. A settling run at ss_hot with a tap32 edge five times faster than the fitted one gave -16.9 ps against -50.1 ps, so the main cause is the 85 to 107 ps edge of tap32 at the detector against the reference's fast edge. It is not fixed here, because the divider's output stage and the detector's input belong to other blocks, and the static error row stays open.
- The settling runs with the B-source divider needed a 20 ps maximum step everywhere, about 400 time points a reference cycle, and took about 800 s of CPU each at ff_cold on the loaded machine. The divider is now a Verilog-A module that guards its own edges, with a second guard on the buffered reference edge, and the run allows a 1 ns step (scaffold note).
- The first bench runs with the guards failed at tt. Both settling runs compiled the Verilog-A into the same file at the same time, and one of them loaded a half-written library. The bench now compiles the models once, before it starts the runs.
- The guarded settling run at tt with the present blocks settled onto a plateau near -30 ps, which the same deck with the B-source divider at a 20 ps step did not show (-15.7 ps against -30.4 ps over the last 32 cycles of 1.2 us). With the blocks of the build/h2/final2 runs the two had agreed within 1.1 ps. The cause is not found. A likely one is the end of the pump pulses, which comes a reset delay after the later edge and is placed by the truncation error control alone at up to about 60 ps a step, so the charge of each pulse can depend on where the time points fall. Over the first 0.35 us, a scratch run that also stepped at 10 ps for 0.6 ns after each reference edge ended 3.7 ps from the 20 ps run, against 7.6 ps for the bench's guards, and a 100 ps largest step ended 6.5 ps from it (build/h10/check). Neither is a full fix, and the bench still has the guards of the results table.
