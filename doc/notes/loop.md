# Analog top and the transistor loop bench

## Top

blocks/swavelo_analog.spice connects the leaf blocks and the three parents (loop_filter, oscillator, divider) and carries the wire load estimates between them. The main pump slice takes the detector's UP on its dn inputs, so a leading reference sinks current from the integrator's inverting input and raises vctrl, while the five auxiliary slices source into R1 || C1. The divider's reset (div_rst) is a port of its own, apart from hold, so tap64 keeps running while the loop is held for the band search. The reference buffer's second output (ref_clk) is a top port for the logic clock and cfg_clk, and pd does not stop it.

## Loop bench

benches/loop.py closes the loop at the corner that signoff gives it. Every step is its own ngspice run in the run folder, and the deck and log of each run keep the name given below.

1. The band is chosen from the oscillator's own frequencies at this corner (runs tune_BAND_MV). The oscillator with its real loads (divider, output buffer, bias) is run at vctrl = VCM through the shared oscillator deck (benches/oscillator_deck.py), starting from band 8 and stepping by the measured band spacing until the band nearest 4.000 GHz is bracketed.
2. The control voltage for 4.000 GHz and Kvco come from the top itself (runs free_MV), free-running with C2 preset by `.ic`, the detector idle and the divider held, at VCM +- 0.1 V in that band.
3. The pump trim is the code that brings the pump current times Kvco back to its nominal product (24 uA at 150 MHz/V), code = 4 - log(Kvco / 150 MHz/V) / log(1.104), rounded and clipped to 0 to 7, as the logic's trim will.
4. A run of the top with the reference held low (align) finds the first feedback edge after div_rst falls and its 20 to 80% rise time at the detector, and a short run (refdelay) finds the reference buffer's delay into the detector. The reference's first edge is then placed 0.6 ns before (early) and 0.6 ns after (late) the first feedback edge at the detector.
5. Two settling runs start from the preset band, trim and vctrl, one from each reference. At tt they are whole-transistor lock runs (lock_early, lock_late). At ss_hot and ff_cold a whole-transistor lock run takes over 30 minutes on CI's slower machine, so the settling runs (settle_early, settle_late) keep the reference buffer, detector, pumps, pump bias, bias and filter on transistors and take the phase-domain oscillator and divider of benches/scaffold/phase (see the scaffold note). These are fitted to the transistor top at the same corner: Kvco and the vctrl for 4.000 GHz from step 2, the first feedback edge and its rise time from the align run, and the varactor's load on vctrl from an AC run of the transistor varactor at the lock point (varactor).
6. At every corner two short runs on transistors alone start in lock from the same preset and run ten reference cycles, one with the reference's first edge 200 ps ahead of the first feedback edge at the detector (short_ahead) and one 200 ps behind it (short_behind).
7. A last run (hold) counts tap64 with hold high.

The tank starts from `.ic` at its running common mode with a 1 mA, 100 ps kick, the integrator from `.ic` on both plates of C2, and the SCL latches from `.ic` on their outputs. Hold is high only at the operating point and for the first 100 ps, which resets the detector. The transistor runs use a 10 ps maximum step and the phase-domain runs 20 ps. The whole-transistor lock runs last 1.6 us after release and the phase-domain settling runs 2.0 us.

The loop's slow closed-loop pole lies near 0.2 fc, so after the overshoot the error creeps toward its static value. In the ss_hot settling runs it did so with a time constant of about 0.46 us, and at 2.0 us the mean over the last 32 cycles still carried about 2 ps of that tail. The loop is faster at tt and ff_cold, and we expect 1.6 us at tt to leave a similar tail, although no whole-transistor run of that length has been made with this filter yet. The tails of the two starts have opposite signs, so the larger of the two means is never below the settled static error.

The bench prints these figures:

| Figure | Meaning | Run at tt | Run at ss_hot and ff_cold |
|---|---|---|---|
| start_phase_error_ps | first error of each start | lock_early, lock_late | settle_early, settle_late |
| phase_error_ps | largest error over the last 32 reference cycles, each start | lock_early, lock_late | settle_early, settle_late |
| static_error_early_ps, static_error_late_ps | magnitude of the mean error over the last 32 reference cycles | lock_early, lock_late | settle_early, settle_late |
| static_error_ps | the larger of the two | lock_early, lock_late | settle_early, settle_late |
| settle_us | the later of the two starts to settle within 50 ps | lock_early, lock_late | settle_early, settle_late |
| prop_up_LABEL_mv, prop_down_LABEL_mv | extremes of the proportional node against VCM | lock_early, lock_late | settle_early, settle_late |
| count_errors | feedback edges missing against the reference edges, plus feedback cycles without 32 tank cycles, both runs | short_ahead, short_behind | short_ahead, short_behind |
| wrong_sign_cycles | cycles whose correction is not positive | short_ahead, short_behind | short_ahead, short_behind |
| correction_first_ps, correction_last_ps | correction in the first and the tenth cycle | short_ahead, short_behind | short_ahead, short_behind |
| out_missed_cycles | clk_out cycles that miss 20% or 80% of vdd, against the tank's own rate | last 32 cycles of lock_early and lock_late | the ten cycles of short_ahead |
| out_duty_pct | clk_out duty cycle | last 100 ns of lock_early | the ten cycles of short_ahead |
| power_mw | whole top at the 4.0 GHz tap into 100 fF | last 200 ns of lock_early | the ten cycles of short_ahead |
| f_lock_LABEL_ghz | locked tank frequency | lock_early, lock_late | not printed |
| hold_tap64_missing | tap64 edges missing with hold high | hold | hold |

The correction of a cycle is half the difference between what tap32 gains on the reference in short_ahead and in short_behind. Each run also carries the preset's own drift, which is common to both and cancels. The CPU time (user and system) of every ngspice run goes to the bench's log.

## Results

The table gives bench runs made with the re-centred filter and the detector with cross-coupled output pairs, each with `signoff sim signoff/swavelo.toml loop --corner CORNER --out build/h2/final2/CORNER`. The settling figures at ss_hot and ff_cold come from the settling runs, whose reference buffer, detector, pumps, bias and filter are the schematic and whose oscillator and divider are the phase-domain scaffold. Every other figure comes from transistor runs of the schematic. The early start has the reference 0.6 ns ahead of the feedback, the late start 0.6 ns behind.

Other blocks were being changed while these runs were made, and each run took the blocks as they stood when it started. Every run has the detector with the cross-coupled output pairs in its first form. The ss_hot bench and the tt runs have the pumps before their mirrors were made four times larger, and the ff_cold bench has them after. None of them has the later edits of the detector, the oscillator core and the output buffer, so the table should be repeated before it is quoted elsewhere.

| Figure | Run | Source | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| band, trim code | tune, free | schematic | 9, 4 | 12, 3 | 6, 5 |
| Kvco in the top (MHz/V) | free | schematic | 155.3 | 169.6 | 135.5 |
| vctrl preset (V) | free | schematic | 0.948 | 0.952 | 0.927 |
| start error, early / late (ps) | settle | scaffold tank and divider | 567.4 / 632.6 | 567.9 / 632.1 | 564.7 / 635.0 |
| worst error over the last 32 cycles, early / late (ps) | settle | scaffold tank and divider | 41.2 / 37.4 | 48.6 / 45.8 | 30.5 / 30.5 |
| static error, early / late (ps, signed) | settle | scaffold tank and divider | -40.6 / -36.5 | -48.3 / -45.2 | -30.5 / -30.5 |
| mean error over the 32 cycles before those, early / late (ps) | settle | scaffold tank and divider | -42.5 / -33.2 | -49.2 / -43.2 | -30.4 / -30.2 |
| settling within 50 ps (us) | settle | scaffold tank and divider | 0.824 | 1.464 | 0.680 |
| proportional node above / below VCM, early start (mV) | settle | scaffold tank and divider | 210.5 / 44.0 | 158.8 / 33.6 | 269.1 / 62.8 |
| count errors | short_ahead, short_behind | schematic | 0 | 0 | 0 |
| wrong-sign cycles | short_ahead, short_behind | schematic | 0 | 0 | 0 |
| correction in the first / tenth cycle (ps) | short_ahead, short_behind | schematic | 2.18 / 14.01 | 1.03 / 14.03 | 4.18 / 13.38 |
| preset drift (ps a cycle) | short_ahead, short_behind | schematic | -2.26 | -2.16 | -1.90 |
| clk_out cycles missed | short_ahead, short_behind | schematic | 0 | 0 | 0 |
| clk_out duty (%) | short_ahead, short_behind | schematic | 51.0 | 47.9 | 52.6 |
| power (mW) | short_ahead, short_behind | schematic | 18.0 | 14.2 | 22.7 |
| tap64 edges missed in hold | hold | schematic | not run | 0 | 0 |
| bench CPU, every ngspice process (min) | | | not run | 34.4 | 39.6 |
| bench wall time (min) | | | not run | 26.8 | 25.4 |

At tt the bench was not run with this filter and detector before the deadline of this work. The machine was shared by every engineer at a load of 15 to 17, and a whole-transistor lock run of 1.6 us would have taken several hours there. The tt column gives the preset of a tt bench run made with the first detector (build/h2/tt_long, whose lock runs were stopped), and runs made from that preset with the present detector (scratch runs in build/h2/tt_new, judged with the bench's own functions): the two short runs and, in place of the lock runs, two settling runs of 1.6 us with the phase-domain tank and divider. The tt settling figures are therefore from the scaffold tank and divider, not from the whole-transistor lock runs that the bench makes at tt.

The static error misses the 10 ps row at every corner, with the feedback early: about 40 ps at tt (settling runs of 1.6 us, so a few ps of tail are included), 48.3 ps at ss_hot and 30.5 ps at ff_cold. Most of it comes from the slow tap32 edge at the detector. We repeated the early settling run at ss_hot for 1.6 us with the stand-in's tap32 edge five times faster (about 21 ps from 20 to 80% instead of 107 ps, scratch run in build/h2/edge_dev), and the mean error over the last 32 cycles went from -50.1 ps (the bench's early run at 1.6 us) to -16.9 ps. In effect the detector answers the slow edge about 33 ps after its vdd/2 crossing, where the error is measured, while the reference reaches it with a fast edge. The remaining 15 ps or so, of which a few ps are tail at 1.6 us, is left to the detector and pumps. The fix belongs to the divider's output stage or the detector's feedback input, and neither is part of this work.

The worst error over the last 32 cycles at ss_hot (48.6 ps) meets the 50 ps rows with little margin, and the error enters 50 ps only at 1.46 us because the static error is so close to it. The short runs show the right count and sign at all three corners. The first cycle's correction is small (1.0 ps at ss_hot) because C1, the op-amp and R4 C4 spread the proportional kick over several reference cycles, and it grows to 13 to 14 ps by the tenth cycle. The preset drifts by about 2 ps a cycle at every corner (about 1 MHz from the lock point), so a single run could not have judged the first cycles (see the design failures).

The CPU time of every ngspice process was measured with the machine at a load of 15 to 17 on its 8 cores, which raises it well above a free core's. At ff_cold the two settling runs took 828 and 797 s, the two short runs 180 and 194 s, the hold run 171 s, the free-running pair 61 and 63 s and the alignment 57 s. At ss_hot, whose bench predates the per-run count, the bench's ngspice processes took 2,064 s in all. The tt short runs took 199 and 203 s and the tt settling runs of 1.6 us 576 and 566 s.

The first filter (R1 = 33.5 kohm, C2 = 2.85 pF, main pump at code 0) was run with whole-transistor lock runs of 1.2 us at all three corners, before this bench had its settling runs. Its worst errors over the last 32 cycles were 41.8 and 33.6 ps at tt, 49.0 and 36.6 ps at ss_hot and 32.8 and 30.4 ps at ff_cold (early and late), and its settling within 50 ps took 0.70, 0.88 and 0.59 us. The CI signoff run of that loop with 1.5 us lock runs gave 39.7 and 37.5 ps at tt, and doc/plots/lock_transient.png is its tt pair.

The proportional node stays within the pumps' compliance of VCM +- 0.49 V at ss_hot (pump bench) for a 0.6 ns start, so the transistor response is not clipped (design review DR-4).

## Design failures

- The first preset of vctrl came from the oscillator deck after 9 ns. The top then locked 0.12 V higher, and the late start overshot to 240 ps. The varactor gates are AC coupled with a time constant of about 25 ns, and the tank had started 30 mV away from its running common mode, so the frequency drifted for about 100 ns. The preset now comes from the top itself, and every run starts the tank at the common mode measured in the oscillator deck.
- The first free-running runs lost the C2 preset. Hold is high at the operating point to reset the detector, and with only the op-amp output given an `.ic`, the hold switch had equalised both plates of C2. Both plates now get an `.ic`.
- A 5 ps step with about 550 transistors took about 3 s of CPU per ns on the loaded machine, so a 1 us run would have taken close to an hour. We moved to a 10 ps step (25 points per 4 GHz cycle). Trapezoidal integration then reads the tank about 0.4% slow, which moves the lock point in vctrl but not the loop's behaviour, and every step of the bench uses the same step.
- Kvco came out at 155 MHz/V at tt against the 100 MHz/V first planned, which would have put the loop bandwidth near 3 MHz at trim code 4. The bench trimmed the pumps from its own Kvco and picked code 0 (16 uA) at tt and ss_hot, which left no room to correct downward and put the main slice far below its nominal current. The filter was re-sized for 150 MHz/V and 24 uA at code 4 (loop filter note), and the trim now lands at codes 3 to 5.
- The first lock runs of 0.6 us ended before the slow tail of the integrator had settled, with the error still at 68 ps (early start) and 142 ps (late start). At 1.2 us both starts settle, but toward a static phase error of about -36 ps at tt and -40 ps at ss_hot, and the early start at ss_hot ended at 49.0 ps over its last 32 cycles, too close to the 50 ps row. The run was then made 1.5 us long.
- CI on a slower machine hit the bench's 50-minute time-out at tt and ff_cold. One whole-transistor lock run of 1.5 us took 2,450 s of CPU at ff, 125 C, 1.71 V, 3,388 to 3,520 s at ss, -40 C, about 2,760 s at ss_hot, and 42 minutes at tt there. The whole-transistor lock runs are now kept at tt only, and ss_hot and ff_cold take the specification's two runs (phase-domain settling runs and the short transistor runs in lock).
- The first short run in lock was a single run with the reference 200 ps ahead, and it read a wrong sign in its first cycle at ss_hot, where tap32 lost 1.3 ps on the reference. The preset is about 1 MHz off the lock point, which makes tap32 drift by about 2 ps a cycle, while the filter delays the proportional kick by several ns, so the first cycle's correction is smaller than the drift. The bench now runs the same preset with the reference 200 ps ahead and 200 ps behind, and half the difference of the two gains is the correction, in which the drift cancels.
- The short run at tt first counted one clk_out cycle missed. The count compared the clk_out cycles with 4.000 GHz times the window, while the correction had pulled the tank to 4.006 GHz, so 335 cycles were expected to be 334. clk_out is now judged against the tank's own mean frequency over the window.
- With the re-centred filter and the detector's output pairs the static error was still 48.3 ps at ss_hot and 30.5 ps at ff_cold in the settling runs. A settling run at ss_hot with a tap32 edge five times faster than the fitted one gave -16.9 ps against -50.1 ps, so the main cause is the 85 to 107 ps edge of tap32 at the detector against the reference's fast edge. It is not fixed here, because the divider's output stage and the detector's input belong to other blocks, and the static error row stays open.
