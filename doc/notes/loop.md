# Analog top and the transistor loop bench

## Top

blocks/swavelo_analog.spice connects the leaf blocks and the three parents (loop_filter, oscillator, divider) and carries the wire load estimates between them. The main pump slice takes the detector's UP on its dn inputs, so a leading reference sinks current from the integrator's inverting input and raises vctrl, while the five auxiliary slices source into R1 || C1. The divider's reset (div_rst) is a port of its own, apart from hold, so tap64 keeps running while the loop is held for the band search. The reference buffer's second output (ref_clk) is a top port for the logic clock and cfg_clk, and pd does not stop it.

At release div_rst falls on a rising edge of cfg_clk and hold on the next falling edge of cfg_clk, just after a rising reference edge. The analog top does not retime them (pending row review_r3_2_analog), so the detector misses that reference edge and its first comparison has the feedback early. This drives vctrl toward a rail before the loop pulls in. The model retimes both, so its pull-in after release is shorter than the chip's. In the model div_rst falls on a rising reference edge and hold on the next falling one, and the detector first compares the next reference edge with the first feedback edge. That edge lags by the chain delay, by 32 cycles of the tank's offset from the target, and by up to one 2 GHz period of the prescaler, which runs through div_rst and so meets the release at an arbitrary phase, so the model's first error has the feedback late, by 0.6 to 1.8 ns depending on the corner (see Release starts). The loop bench drives hold and div_rst directly and starts from the model's release, not from the chip's.

## Loop bench

benches/loop.py closes the loop at the corner that signoff gives it. Every step is its own ngspice run in the run folder, and the deck and log of each run keep the name given below.

1. The band is chosen from the oscillator's own frequencies at this corner (runs tune_BAND_MV). The oscillator with its real loads (divider, output buffer, bias) is run at vctrl = VCM through the shared oscillator deck (benches/oscillator_deck.py), starting from band 8 and stepping by the measured band spacing until the band nearest 4.000 GHz is bracketed. Each point is read with the varactor gates preset at their running bias (oscillator note).
2. The control voltage for 4.000 GHz and Kvco come from the top itself (runs free_MV), free-running with C2 preset by `.ic`, the detector idle and the divider held, at VCM +- 0.1 V in that band.
3. The pump trim is the code that brings the pump current times Kvco back to its nominal product (24 uA at 150 MHz/V), code = 4 - log(Kvco / 150 MHz/V) / log(1.104), rounded and clipped to 0 to 7, as the logic's trim will.
4. A run of the top with the reference held low (align) finds the first feedback edge after div_rst falls and its 20 to 80% rise at the detector, and the div16 rise that clocked it. A short run (refdelay) finds the reference buffer's delay into the detector. An AC run of the transistor varactor at the lock point (varactor) gives its load on vctrl.
5. Two open-loop runs (open_ahead, open_behind) find the loop's lock point, which sets the filter's preset (see Settling preset).
6. Two settling runs (settle_early, settle_late) start from the preset band and trim with the reference's first edge placed at the release starts of this corner, one with the feedback late (early) and one with it early (late). They keep the reference buffer, detector, pumps, pump bias, bias and filter on transistors and take the phase-domain oscillator and divider of benches/scaffold/phase (scaffold note), fitted to the transistor top at the same corner: Kvco and the vctrl for 4.000 GHz from step 2, the div16 edge and its rise from the align run, and the varactor load. The phase-domain divider counts the tank's phase up to div16, which clocks the transistor /32 and /64 stages and the tap32 driver (divider_output, blocks/divider_output.spice), so the detector sees the transistor tap32 edge. Each settling run lasts 288 reference cycles from its first reference edge.
7. Two short runs on transistors alone start in lock from the same preset and run ten reference cycles, one with the reference's first edge 200 ps ahead of the first feedback edge at the detector (short_ahead) and one 200 ps behind it (short_behind). short_ahead gives each block its own supply source, so the bench prints the power of each block beside the total (power_BLOCK_mw).
8. A last run (hold) counts tap64 with hold high over the 40 ns after div_rst falls.

The tank starts from `.ic` at its running common mode with a 1 mA, 100 ps kick, the integrator from `.ic` on both plates of C2, and the SCL latches from `.ic` on their outputs. Hold is high only at the operating point and for the first 100 ps, which resets the detector. The transistor runs use a 10 ps maximum step. The settling runs allow 1 ns, and guards cut the step around every div16 edge up to the end of the tap32 edge it makes, around every buffered reference edge, and through the pump pulses after it (see Settling preset).

With `SWAVELO_WHOLE_LOCK=1` in the environment, step 6 runs the whole top on transistors instead (lock_early, lock_late), from the same starts and the first preset, for 1.6 us after release, and the output figures come from those runs. One such run takes 25 to 45 CPU-minutes here and took 42 minutes at tt on a slower machine, over the 30 minutes that the specification allows a run, so CI takes the settling runs at every corner. `make lock` runs the lock runs at tt and plots doc/plots/lock_transient.png with doc/plots/plot_lock.py.

### Release starts

The bench takes the release error of each corner from the model's committed parameters (model/params/CORNER.json), through measure.lock.release_errors: the chain delay d32, plus or minus 32 reference periods of 0.7 relative band step (the release sweep's reference offset, which the bound takes as the farthest the tank stands from the target at release), plus one prescaler period (two tank cycles) for the largest. The band step is the larger one from the band nearest 4.0 GHz to its neighbours at VCM.

| Corner | d32 (ns) | Band step (%) | Least release error (ps) | Largest release error (ps) | Model's release, prescaler phase 0 / 1 (ps) |
|---|---|---|---|---|---|
| tt | 0.880 | 1.03 | 822.8 | 1438.1 | 770 / 1351.6 to 1403.8 |
| ss_hot | 1.190 | 1.24 | 1122.1 | 1758.7 | 1130.7 / 1631.9 (sweep), 1705.3 to 1721.2 |
| ff_cold | 0.666 | 0.84 | 618.7 | 1212.4 | 730 / 1143.9 to 1187.6 |

The model's figures at prescaler phase 0 are the release sweep at 123.65 MHz (model analysis note) and the cold starts quoted in the design review, R4-6, on an earlier tree. Those at phase 1 are the release sweep and the model bench's four cold starts at each corner on this tree (model analysis note). Every one lies below the bound, by 34 ps at tt, 37 ps at ss_hot and 25 ps at ff_cold at the nearest. The sweep lies 127 ps below it at ss_hot, because its reference sits on the side of the band where the tank runs fast. The early start takes the largest error. The model's release never leaves the feedback early, since the least error is positive at every corner, so the late start mirrors the early one with the same magnitude. It drives the proportional node toward the pumps' other compliance limit, as a phase hit in lock can, and the two starts approach the settled error from both sides, which static_error_loop and settled_loop need. The bench prints both bounds (release_error_min_ps, release_error_max_ps), and for each start the extremes of aux (the proportional node), main and vctrl. Neither start is the chip's release, whose first comparison has the feedback early (section Top).

## Settling preset

The loop's slow closed-loop pole lies near its zero, and a phase step from the lock point leaves a long tail on it. The settling runs therefore start at the loop's own lock point, with the integrator moved off it by what the pull-in will add:

- Two open-loop runs (open_ahead, open_behind) take the settling deck with phase_kvco = 0, so the tank stays at 4.000 GHz and the detector sees a fixed error of +20 or -20 ps. Each runs 14 reference cycles. Over cycles 6 to 14, after aux has settled through R1 C1, we take the cycle means of out - main (the voltage on C2) and of main.
- A line through the two runs gives the error at which C2 stands still (e_s, the open-loop zero), the level of main there, and the filter's integral and proportional gains per unit error. With a = Kvco/f0 they give the slow pole p, the root of s^2 + a Kp s + a Ki nearer zero, or the real part of a complex pair.
- Each start presets main and aux at that level, and out and vctrl at vlock + (e0 - e_s) p f0 / Kvco, where e0 is the start error. In a linear type-II loop this removes the slow pole from the response.
- The phase-domain tank is off frequency from time zero, which moves the first feedback edge. The reference moves with it, so the start errors stay at the release starts less or more half the source's 60 ps rise.

The cancellation is not exact, because the gains come from errors of +-20 ps and the pull-in starts from over 1 ns, where the proportional node nears the pumps' compliance. The two starts then creep onto the final error from opposite sides, and the larger of the two means over the last 32 cycles lies above the settled error, so static_error_ps errs on the high side. settle_drift_ps, the larger over the two starts of the change in the mean error from the 32 cycles before the last 32 to the last 32, shows a run that has not settled (row settled_loop, at most 2 ps).

The settling and open-loop runs step at 15 ps through the pump pulses after each reference edge at the detector. The window is 1.2 ns in the open-loop runs. In the first 120 cycles of a settling run it is the larger of 1.2 ns and the start's feedback lag plus 0.6 ns, through a guard card for each cycle, and after them it ends 150 ps after the pulse end in lock that the open-loop runs measure (519 to 835 ps after the reference, ff_cold to ss_hot). Without the guard the pulse charge moved with the time points and the runs stalled on false plateaus (design failures).

## Transistor tap32 edge

Only the count up to div16 is phase-domain in the settling runs. Its div16 is a tanh edge fitted to the transistor div16 of the align run, and it clocks divider_output, which holds the transistor /32 stage, the /64 stage that it also drives, the tap32 driver and their wire loads (scaffold note). The /64 stage alternates its state, and with it the load on div32, so tap32 comes 2.7 to 4.4 ps later on every other cycle, as in the whole transistor top. This raises the worst error over the last 32 cycles 1.1 to 3.0 ps above the mean, and the mean over an even number of cycles takes it out of the static error.

We checked this deck against whole-transistor lock runs (`SWAVELO_WHOLE_LOCK=1`) on the tree before the drawn prescaler returned, with its schematic prescaler, the 1.1/2.2 um driver of attempt 5 and 0.6 ns starts. The signed means over the last 32 cycles, early / late start, were:

| Corner | Whole transistor (ps) | Settling runs (ps) | Mean of the two starts, whole transistor / settling (ps) |
|---|---|---|---|
| tt | -7.2 / -4.2 | -5.55 / -6.17 | -5.70 / -5.86 |
| ss_hot | -1.6 / +2.9 | +2.71 / -1.37 | +0.65 / +0.67 |
| ff_cold | -9.6 / -9.8 | -10.98 / -10.88 | -9.70 / -10.93 |

Each start agrees within 2 ps at tt and ff_cold, and the means of the two starts within 0.2 ps at tt and ss_hot and 1.2 ps at ff_cold. At ss_hot the whole-transistor runs were still moving (by 2.2 and 8.6 ps over their last 64 cycles), so single starts differ by about 4 ps there while the means agree. The ff_cold settling runs of the table had a finer divider guard than the bench now has, and the bench's guard moves the ff_cold figure by about 1 ps (-9.94 against -10.98 ps over the last 32 cycles of the early start, with 35,281 time points against 44,486).

The tap32 driver's output inverter is 1.25/2.5 um. The detector sees unequal edges on purpose, about 32 ps from the reference buffer and 62 to 79 ps on tap32, which centres the loop's static error between ss_hot and ff_cold (attempt 6 below). The pump bench drives the detector through the top's reference buffer and tap32 driver, loaded as in the top, and its zero-charge skew lies within 1.4 ps of the loop's open-loop zero at every corner (pump note, design review R4-3).

## Results

The figures below come from the loop bench on this design, one corner at a time, each with `signoff sim signoff/swavelo.toml loop --corner CORNER --out build/release_loop_CORNER` (2026-12-22). The settling figures come from the settling runs (schematic reference buffer, detector, pumps, bias and filter, extracted prescaler, phase-domain tank and count), the rest from transistor runs of the whole top (schematic with the extracted prescaler).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, trim code | 9, 4 | 13, 3 | 5, 5 |
| Kvco in the top (MHz/V), vctrl preset (V) | 152.3, 0.972 | 171.0, 0.787 | 131.1, 1.129 |
| tap32 rise at the detector, 20 to 80% (ps) | 69.3 | 79.4 | 62.3 |
| reference buffer delay (ps) | 179.2 | 231.5 | 140.6 |
| release error, least / largest (ps) | 822.8 / 1438.1 | 1122.1 / 1758.7 | 618.7 / 1212.4 |
| start error, early / late (ps, lock_start) | 1402.8 / 1465.5 | 1720.8 / 1788.1 | 1180.1 / 1239.8 |
| largest error after the start, early / late (ps) | 1444 / 1524 | 1794 / 1884 | 1201 / 1267 |
| integrator preset, early / late (mV from vlock) | -197.1 / +204.6 | -194.5 / +202.1 | -196.5 / +203.8 |
| aux above VCM, early start / below VCM, late start (mV) | 471.8 / 480.7 | 437.3 / 452.8 | 521.9 / 524.4 |
| pumps' compliance above / below VCM, pump bench (mV) | 566 / 600 | 500 / 544 | 600 / 600 |
| aux, early start / late start (V) | 0.885 to 1.378 / 0.411 to 0.908 | 0.842 to 1.300 / 0.392 to 0.859 | 0.916 to 1.474 / 0.414 to 0.974 |
| main, early start / late start (V) | 0.887 to 1.292 / 0.489 to 0.910 | 0.841 to 1.232 / 0.455 to 0.861 | 0.921 to 1.364 / 0.511 to 0.957 |
| vctrl, early start / late start (V) | 0.779 to 1.187 / 0.753 to 1.182 | 0.596 to 1.004 / 0.566 to 0.993 | 0.937 to 1.353 / 0.900 to 1.339 |
| settle_us (within 50 ps) | 0.472 | 0.696 | 0.312 |
| open-loop zero (ps) | -3.12 | +3.77 | -7.80 |
| static error, early / late (ps, signed) | -3.04 / -3.10 | +4.41 / +4.19 | -6.22 / -6.20 |
| margin of static_error_loop (ps) | 6.90 | 5.59 | 3.78 |
| settle_drift_ps, margin of settled_loop (ps) | 0.04, 1.96 | 0.80, 1.20 | 0.14, 1.86 |
| worst error over the last 32 cycles, early / late (ps) | 4.36 / 4.47 | 6.36 / 6.12 | 7.65 / 7.62 |
| count errors, wrong-sign cycles | 0, 0 | 0, 0 | 0, 0 |
| correction in the first / tenth cycle (ps) | 1.92 / 12.64 | 0.83 / 12.37 | 4.10 / 12.27 |
| preset drift (ps a cycle) | -4.29 | -3.89 | -4.87 |
| power (mW), clk_out duty (%) | 18.354, 51.02 | 14.485, 47.97 | 23.255, 52.60 |
| clk_out cycles missed, tap64 edges missed in hold | 0, 0 | 0, 0 | 0, 0 |

The loop acquires from both release starts at every corner. After the start the error first grows for one to three cycles, by 21 to 96 ps, while the tank is still off frequency, and then falls. The proportional node rises 437 to 522 mV above VCM on the early start and falls 453 to 524 mV below it on the late start, 63 to 119 mV inside the pumps' compliance from the pump bench, so the pumps approach their compliance but stay inside it. The op-amp cannot hold main at its input level through the first pulses, and main moves up to 0.43 V from its lock level (0.845 V at ss_hot, 0.890 V at tt, 0.934 V at ff_cold), inside the main slice's compliance. Every static error lies within 0.4 ps of the other start's and within 1.6 ps of the open-loop zero, and every row of the bench is met at every corner: lock_start (at least 500 ps), lock_corners (worst error over the last 32 cycles at most 50 ps), static_error_loop (at most 10 ps), settled_loop (at most 2 ps), the count, sign, power and clk_out rows.

The number of settling cycles was set from these runs. Cut after fewer cycles, the same waveforms give a settle_drift_ps of 8.06 ps at ss_hot and 4.35 ps at ff_cold after 176 cycles (the early starts), 1.53 ps at ss_hot after 240 and 1.07 ps after 256, against 0.80 ps after 288. The larger starts leave more of the slow pole behind than the 0.6 ns starts did, because the preset's gains come from +-20 ps and the pull-in now runs near the pumps' compliance.

### Bench cost

The CPU time (user and system) of each ngspice run, in seconds, on the Intel Xeon Processor @ 2.00GHz, with the machine shared with other runs:

| Run | tt | ss_hot | ff_cold |
|---|---|---|---|
| free (two runs) | 64.2, 52.2 | 55.0, 52.7 | 60.5, 54.3 |
| align | 38.0 | 33.6 | 29.7 |
| open_ahead, open_behind | 27.4, 28.3 | 31.7, 28.5 | 27.5, 37.4 |
| settle_early, settle_late | 480.9, 520.1 | 408.5, 466.1 | 408.9, 418.1 |
| short_ahead, short_behind | 181.7, 184.0 | 166.9, 143.0 | 170.1, 154.4 |
| hold | 80.5 | 67.5 | 87.2 |
| whole bench, bench_cpu_min (min) | 28.68 | 25.06 | 25.10 |
| whole bench, wall time (min) | 17.4 | 13.0 | 12.2 |

The CI run of feeba12, with 176 cycles from 0.6 ns starts, gave 26.18, 25.21 and 29.65 CPU-minutes, and the CI run of 2ce98eb 73.8 CPU-minutes over the three corners, with 18 minutes of wall time at ff_cold. In the runs of attempt 6, with the same deck otherwise, each settling run took 258 to 338 s. The settling runs now take 1.3 to 2.0 times the CPU-seconds of those runs, on a machine less loaded than before (the short runs, the same decks in both, took 143 to 184 s here against 190 to 236 s in earlier runs). They run 288 cycles against 176, and step at 15 ps through up to 2.4 ns after each reference edge in the first 120 cycles. We expect 4 to 8 CPU-minutes more a corner in CI, 15 to 20 in all, and 22 to 25 minutes of wall time at ff_cold, under half the bench's 90-minute time-out.

### Against whole-transistor lock runs

`make lock` on the design of the CI run of feeba12 (whole-transistor lock runs at tt with the extracted prescaler, 1.6 us after release from the first preset and 0.6 ns starts, 109 CPU-minutes for the bench on the Intel Xeon at 2.00 GHz) gave these signed means over the last 32 reference cycles, against the CI settling runs of that commit at tt:

| Start | Whole transistor (ps) | Settling runs (ps) | Settling minus whole transistor (ps) |
|---|---|---|---|
| early | -3.97 | -2.54 | +1.43 |
| late | -2.07 | -3.48 | -1.41 |
| mean of the two | -3.02 | -3.01 | +0.01 |

The whole-transistor runs start from the first preset, not the settling preset, so they overshoot (the late start by about 170 ps) and were still moving by 1.96 ps over their last 64 cycles from opposite sides, while their mean had settled. Power there is 18.33 mW. doc/plots/lock_transient.png is drawn from these runs. The whole-transistor runs have not been repeated at ss_hot and ff_cold on this design, nor from the release starts.

The per-block power at tt, from the metered short run of the tt run above (schematic with the extracted prescaler), adds up to the total within 0.001 mW, and the ammeters changed no figure of the bench when they were added: 18.354 mW in all, oscillator 7.284, divider 2.947, output buffer 5.934, filter with op-amp 0.691, bias 0.635, pump bias 0.393, detector 0.171, six pump slices 0.043 each, reference buffer 0.042 mW.

## Static phase error

The project row static_error_loop holds the settled loop's mean error over the last 32 reference cycles within 10 ps. Six attempts led to the present design. Their figures come from the loop bench (`signoff sim signoff/swavelo.toml loop --corner CORNER`), the pump bench or scratch copies of their decks, each on the tree of its time, from the schematic with the phase-domain tank and divider in the settling runs.

1. The detector's true and complement outputs were matched within 5 ps (detector note). The pump bench's static phase error did not fall, because the pump switches steer near the rails, not at the outputs' crossing, and a cross-coupled output pair raised it to 41.9 ps at ss_hot.
2. A small gate capacitor on the detector's DN arm node makes DN end 20 to 40 ps after UP. The pump bench's static phase error fell to 6.2 to 6.7 ps at the three corners, but the loop still settled about 40 ps early at tt and 48 ps early at ss_hot, with a 85 to 107 ps tap32 edge. A settling run at ss_hot with that edge made five times faster gave -16.9 ps against -50.1 ps, so the slow tap32 edge was the main cause.
3. A two-inverter driver on tap32 (3/6 um output inverter) gives the detector a feedback edge as sharp as the reference edge (divider note). Settling runs without the pulse guard read +6.0 ps at ss_hot, +9.8 ps at ff_cold and +16.6 ps at tt. Those runs' pump charge depended on where the time points fell. A 10 ps step sweep of the error (below) put the zero-charge skew at +12.6 ps at tt, +22.6 ps at ss_hot and +6.0 ps at ff_cold, and the pulse-guarded settling runs agreed within 0.3 and 2.0 ps (+12.9 ps at tt, +24.6 ps at ss_hot), so the row was open.
4. A smaller DN offset capacitor moves every zero negative, but it cannot come down. The pump bench's mismatch row (40 ps at ss_hot) had 7.7 ps left in sample 8 (-32.28 ps), and 20% less capacitor (0.6/0.8 um) took it to -41.49 ps, half (0.6/0.5 um) to -52.11 ps. Four times larger disarm devices brought the half capacitor back only to -42.5 ps. The capacitor stays at 0.6/1 um.
5. The pump bench did not yet see the tap32 driver, so a slower driver moves the loop's zero without touching the mismatch row. Each ps of extra rise moved the zero by 0.30 to 0.41 ps in the 10 ps sweeps: with a 1.1/2.2 um output inverter the rises were 77.9, 88.9 and 70.3 ps and the zeros -2.5, +5.6 and -6.8 ps at tt, ss_hot and ff_cold (3/6 um: 36.0, 44.6, 29.4 ps and +12.6, +22.6, +6.0 ps; 2/4 um: +8.4, +18.3, +2.8 ps; 1/2 um: -4.6, +3.0, -8.5 ps). The loop bench then gave -1.45 / -2.22 ps at tt, +7.74 / +3.48 ps at ss_hot and -7.61 / -7.39 ps at ff_cold (early / late), with a phase-domain tap32 edge.
6. With the transistor tap32 edge (below, design failures), the 1.1/2.2 um inverter left ff_cold at -10.98 / -10.88 ps, outside the row, and ss_hot at +2.71 / -1.37 ps. A faster inverter moves every corner positive by 0.34 to 0.41 ps per ps of rise. 1.4/2.8 um gave +9.17 / +5.35 ps at ss_hot, and 1.3/2.6 um gave +7.27 / +3.40 ps at ss_hot, -5.32 / -5.68 ps at ff_cold and -1.56 / -2.50 ps at tt. The 1.25/2.5 um inverter gave +6.32 / +2.43 ps at ss_hot and -5.92 / -6.11 ps at ff_cold (79.3 and 62.2 ps rises), which meets the row by 3.7 and 3.9 ps, and it is in the design. The div bench at ss_hot and its -40 and 125 C points still divides to 5.5 GHz with the smaller driver.

### Time step

The figures of attempt 3 were checked against the time step on scratch copies of the CI settling deck (no pulse guard). With phase_kvco = 0 the reference was moved by 4 ps a cycle over 160 ps around the feedback edge and back. With a 10 ps step the change of C2 per cycle is a straight line of the error over the whole sweep (6.7 uV a cycle per ps at tt), and it crosses zero at +12.6 ps. With the edge guards alone the zero moved to +3.9 ps and the line broke between -28 and +10 ps, where the change per cycle jumped by 320 uV within 13 ps of error. A 5 ps step stopped with "timestep too small" at 22.6 ns on the pump bias trim node, so 10 ps is the finest step we have. One sweep took 580 s at tt, 713 s at ss_hot and 497 s at ff_cold on the loaded machine.

Before it took the top's edges, the pump bench read -6.2 ps at tt with its 200 ps step and -6.3 ps with a 10 ps step, so its step is adequate for its own edges. Its edges are slower than the top's (a 62 ps reference rise through its 20 fF wire and a 117 ps fb rise from its stand-in, against 32 and 36 ps in the top of attempt 3), and the top read about 19 ps more than the pump bench at tt, 29 ps more at ss_hot and 12 ps more at ff_cold, which is why the DN offset capacitor over-corrects in the loop.

## Design failures

The figures of these entries come from runs of the loop bench or scratch copies of its decks on the tree of the time, from the schematic, with the phase-domain tank and divider in the settling and open-loop runs.

- The first preset of vctrl came from the oscillator deck after 9 ns. The top then locked 0.12 V higher, and the late start overshot to 240 ps. The varactor gates are AC coupled with a time constant of about 25 ns, and the tank had started 30 mV away from its running common mode. The preset now comes from the top itself, and every run starts the tank at the common mode measured in the oscillator deck.
- The first free-running runs lost the C2 preset, because the hold switch equalised both plates of C2 at the operating point. Both plates now get an `.ic`.
- A 5 ps step with about 550 transistors took about 3 s of CPU per ns, so a 1 us run would have taken close to an hour. The runs moved to a 10 ps step (25 points per 4 GHz cycle). Trapezoidal integration then reads the tank about 0.4% slow, which moves the lock point in vctrl but not the loop's behaviour.
- Kvco came out at 155 MHz/V at tt against the 100 MHz/V first planned, and the bench trimmed the pumps to code 0 at tt and ss_hot, which left no room to correct downward. The filter was re-sized for 150 MHz/V and 24 uA at code 4 (loop filter note), and the trim now lands at codes 3 to 5.
- The first lock runs of 0.6 us ended with the error still at 68 ps (early) and 142 ps (late). At 1.2 us the early start at ss_hot ended at 49.0 ps, too close to the 50 ps row, and the runs were made 1.5 us long.
- CI on a slower machine hit the bench's 50-minute time-out at tt and ff_cold. One whole-transistor lock run of 1.5 us took 2,450 s of CPU at ff, 125 C, 1.71 V, 3,388 to 3,520 s at ss, -40 C, about 2,760 s at ss_hot, and 42 minutes at tt there. Every corner now takes the settling runs and the short transistor runs, and the lock runs are kept outside CI behind `SWAVELO_WHOLE_LOCK=1`.
- The first short run in lock was a single run with the reference 200 ps ahead, and it read a wrong sign in its first cycle at ss_hot (tap32 lost 1.3 ps). The preset is about 1 MHz off the lock point, so tap32 drifts by about 2 ps a cycle, while the filter spreads the proportional kick over several cycles. The bench now runs the same preset 200 ps ahead and 200 ps behind, and half the difference of the two gains is the correction, in which the drift cancels.
- The short run at tt first counted one clk_out cycle missed, because the count used 4.000 GHz while the correction had pulled the tank to 4.006 GHz. clk_out is now judged against the tank's own mean frequency over the window.
- The settling runs with a B-source divider needed a 20 ps maximum step everywhere, about 400 time points a reference cycle and about 800 s of CPU each at ff_cold. The divider is now a Verilog-A module that guards its own edges, with a second guard on the buffered reference edge, and the runs allow a 1 ns step (scaffold note).
- The first bench runs with the guards failed at tt, because both settling runs compiled the Verilog-A into the same file at the same time. The bench now compiles the models once before the runs.
- The guarded settling runs stalled on plateaus. The tt early start settled near -30 ps where the same deck with the B-source divider at a 20 ps step gave -15.7 ps over the last 32 cycles of 1.2 us, and at ss_hot a start sat at 35 to 38 ps from 1.0 to 1.7 us before it moved on. The pump pulse ends were placed by the truncation error control at up to about 60 ps a step, so the pulse charge depended on where the time points fell. With a pulse guard the plateaus went, and a tt pair ended at +12.3 and +12.9 ps against an open-loop rest point of +12.3 ps.
- The first open-loop runs for the settling preset held the error at +-100 ps. Their line put the rest point at -2.5 ps with a complex pole pair, while the closed loop settled near +16.6 ps at tt. Without a pulse guard the integral gain read 12.9 uV a cycle per ps from -18 to 0 ps, 2.6 from 0 to +20 ps and 8.8 from +20 to +40 ps, and main was not monotonic between 0 and +20 ps. With the pulse guard the runs at -18.2 and +19.9 ps gave 6.8 uV a cycle per ps on C2 and 0.28 mV per ps on main, close to the +-100 ps figures (6.5 and 0.29). The runs now hold +-20 ps.
- The first pulse guard stepped at 15 ps for only 0.7 ns after each reference edge. The ss_hot open-loop run at +18.8 ps then gave a change of C2 of 8.0 uV a cycle with 15 ps for 0.7 ns, -2.3 uV with 5 ps for 0.7 ns, -17.2 uV with 15 ps for 1.2 ns and -17.9 uV with 5 ps for 1.0 ns. 26 uV a cycle is about 6 ps of error there. The guard now runs for 1.2 ns, and for the start error plus 0.6 ns in the start cycles.
- Settling runs from the lock point with both op-amp inputs at VCM, while in lock they sit 10 to 15 mV below it, needed 2.0 us, and at ss_hot and ff_cold the two means over the last 64 cycles still differed by 10 to 26 ps in CI. The settling preset above replaced that start.
- The settling runs once gave the detector tap32 straight from the phase-domain count, as a tanh edge fitted to the 20 to 80% rise of the transistor driver. They read the static error 2 to 5 ps more positive than whole-transistor lock runs (the design review, R4-2): -1.45 ps at tt on the early start against -7.2 ps for the whole transistor, while the transistor tap32 edge gives -5.55 ps. At ff_cold the old deck showed 2.4 ps of margin where the whole transistor loop had 0.2 ps. The detector's offset depends on the whole shape of the edge, so the settling runs now clock the transistor /32 and /64 stages and the tap32 driver. That deck costs about 28% more time points (35,014 against 27,458 at tt).
- At ss_hot the early start was still falling onto the open-loop zero after 176 cycles, and settled_loop stayed open with 3.03 ps (CI run of 2ce98eb; 0.40 ps at tt and 0.80 ps at ff_cold). With 240 cycles on an earlier deck, ss_hot gave 0.55 ps. The settling runs now last 288 cycles.
- The settling runs started 0.6 ns from lock, while the model releases the loop 0.73 to 1.11 ns from lock and the free-running prescaler adds up to 0.5 ns more (the design review, R4-6 and R4-8). The start error of 566 and 632 ps (lock_start) then kept the proportional node within the pumps' compliance of VCM +- 0.49 V, at 140 to 258 mV above VCM on the early start and 160 to 267 mV below it on the late start. The runs now start from the release starts above.

