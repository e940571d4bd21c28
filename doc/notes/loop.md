# Analog top and the transistor loop bench

## Top

blocks/swavelo_analog.spice connects the leaf blocks and the three parents (loop_filter, oscillator, divider) and carries the wire load estimates between them. The main pump slice takes the detector's UP on its dn inputs, so a leading reference sinks current from the integrator's inverting input and raises vctrl, while the five auxiliary slices source into R1 || C1. The divider's reset (div_rst) is a port of its own, apart from hold, so tap64 keeps running while the loop is held for the band search. The reference buffer's second output (ref_clk) is a top port for the logic clock and cfg_clk, and pd does not stop it.

## Loop bench

benches/loop.py closes the loop at the corner that signoff gives it. Every step is its own ngspice run in the run folder, and the deck and log of each run keep the name given below.

1. The band is chosen from the oscillator's own frequencies at this corner (runs tune_BAND_MV). The oscillator with its real loads (divider, output buffer, bias) is run at vctrl = VCM through the shared oscillator deck (benches/oscillator_deck.py), starting from band 8 and stepping by the measured band spacing until the band nearest 4.000 GHz is bracketed. Each point is read with the varactor gates preset at their running bias, as in every use of that deck (oscillator note).
2. The control voltage for 4.000 GHz and Kvco come from the top itself (runs free_MV), free-running with C2 preset by `.ic`, the detector idle and the divider held, at VCM +- 0.1 V in that band.
3. The pump trim is the code that brings the pump current times Kvco back to its nominal product (24 uA at 150 MHz/V), code = 4 - log(Kvco / 150 MHz/V) / log(1.104), rounded and clipped to 0 to 7, as the logic's trim will.
4. A run of the top with the reference held low (align) finds the first feedback edge after div_rst falls and its 20 to 80% rise time at the detector, and the div16 rise that clocked it, with its own rise time. A short run (refdelay) finds the reference buffer's delay into the detector. The reference's first edge is then placed 0.6 ns before (early) and 0.6 ns after (late) the first feedback edge at the detector.
5. Two settling runs (settle_early, settle_late) start from the preset band and trim, one from each reference. They keep the reference buffer, detector, pumps, pump bias, bias and filter on transistors and take the phase-domain oscillator and divider of benches/scaffold/phase (see the scaffold note). The phase-domain divider counts the tank's phase up to div16, which clocks the transistor /32 and /64 stages and the tap32 driver (divider_output, blocks/divider_output.spice), so the detector sees the transistor tap32 edge. The stand-ins are fitted to the transistor top at the same corner: Kvco and the vctrl for 4.000 GHz from step 2, the div16 edge and its rise time from the align run, and the varactor's load on vctrl from an AC run of the transistor varactor at the lock point (varactor). Two open-loop runs of the same deck (open_ahead, open_behind) set the filter's preset, as described under the settling preset below, and each settling run lasts 176 reference cycles from its first reference edge.
6. At every corner two short runs on transistors alone start in lock from the same preset and run ten reference cycles, one with the reference's first edge 200 ps ahead of the first feedback edge at the detector (short_ahead) and one 200 ps behind it (short_behind).
7. A last run (hold) counts tap64 with hold high over the 40 ns after div_rst falls.

The short_ahead run gives each block of the top its own supply source (a copy of the top with every instance's vdd brought out to a port), so the bench prints the power of each block beside the total (power_BLOCK_mw, over the same last 200 ns). At tt the blocks add up to the total to 0.001 mW, and the total and every other figure of the bench were unchanged by the ammeters: 18.354 mW, oscillator 7.284, divider 2.947, output buffer 5.934, filter with op-amp 0.691, bias 0.635, pump bias 0.393, detector 0.171, six pump slices 0.043 each, reference buffer 0.042 mW (`signoff sim signoff/swavelo.toml loop --corner tt`, 2026-12-21, schematic, 20.7 CPU-minutes).

With `SWAVELO_WHOLE_LOCK=1` in the environment, step 5 runs the whole top on transistors instead (lock_early, lock_late), and the output figures come from those runs. One such run takes 25 to 45 minutes of CPU here and took 42 minutes at tt on CI's slower machine, over the 30 minutes that the specification allows a run, so CI takes the settling runs at every corner. `make lock` runs the lock runs at tt and plots doc/plots/lock_transient.png from them with doc/plots/plot_lock.py, which also plots a folder of settling runs.

The tank starts from `.ic` at its running common mode with a 1 mA, 100 ps kick, the integrator from `.ic` on both plates of C2, and the SCL latches from `.ic` on their outputs. Hold is high only at the operating point and for the first 100 ps, which resets the detector. The transistor runs use a 10 ps maximum step. The settling runs allow 1 ns, and guards cut the step around every div16 edge up to the end of the tap32 edge it makes, every buffered reference edge and the 1.2 ns of pump activity after it (scaffold note). The whole-transistor lock runs last 1.6 us after release and keep the first preset, with both op-amp inputs at VCM and vctrl at the free-running lock point.

## Settling preset

The loop's slow closed-loop pole lies near its zero, and a phase step from the lock point leaves a tail on it. The settling runs used to start with both op-amp inputs at VCM, while in lock they sit 10 to 15 mV below it, so C2 also started that far short of its lock charge. Both starts then needed 2.0 us, and at ss_hot and ff_cold the two means over the last 64 cycles still differed by 10 to 26 ps in CI.

The settling runs now start at the loop's own lock point, with the integrator moved off it by what the pull-in will add:

- Two open-loop runs (open_ahead, open_behind) take the settling deck with phase_kvco = 0, so the tank stays at 4.000 GHz and the detector sees a fixed error of +20 or -20 ps. Each runs 14 reference cycles. Over cycles 6 to 14, after aux has settled through R1 C1, we take the cycle means of out - main (the voltage on C2) and of main.
- A line through the two runs gives the error at which C2 stands still (e_s), the level of main there, and the filter's integral and proportional gains per unit error. With a = Kvco/f0 they give the slow pole p, the root of s^2 + a Kp s + a Ki nearer zero, or the real part of a complex pair.
- Each start presets main and aux at that level, and out and vctrl at vlock + (e0 - e_s) p f0 / Kvco, where e0 is the start error. In a linear type-II loop this removes the slow pole from the response, so the error decays with the fast pole alone.
- The phase-domain tank is off frequency from time zero, which moves the first feedback edge by tens of ps. The reference moves with it, so the start errors stay at 0.6 ns less or more half the source's 60 ps rise, as before.

The start error is unchanged, so the proportional node takes the same first kick. The settling time within 50 ps now measures the pull-in from this preset, and it is not comparable with the figure of the old preset, which included the overshoot and the slow tail.

The cancellation is not exact, because the gains come from errors of +-20 ps while the pull-in starts from 0.6 ns. In the runs below neither start overshot. Both crept onto the final error from opposite sides, the early start from above and the late start from below, with a time constant of roughly 0.3 to 0.4 us at ss_hot. Where the two approach from opposite sides, the larger of the two means over the last 32 cycles lies above the settled error, so static_error_ps errs on the high side. Each settling run lasts 176 reference cycles (1.41 us). The bench prints settle_drift_ps, the larger over the two starts of the change in the mean error from the 32 cycles before the last 32 to the last 32, so that a run that has not settled is seen.

The settling and open-loop runs also carry a third guard, which steps at 15 ps for 1.2 ns after each reference edge at the detector, where the pump pulses end and the detector and pumps settle. Without it the runs stalled for up to 0.8 us on plateaus several ps from the final error and then jumped within a few cycles, and the open-loop runs read main up to 7.6 mV away and C2's change per cycle up to 26 uV away (see the design failures). The guard adds about half again to the time points of a cycle (175 against 117). The CPU time a cycle fell by 10% at tt and rose by about 14% at ss_hot after allowing for the load.

## Transistor tap32 edge

The settling runs used to give the detector tap32 straight from the phase-domain count, as a tanh edge fitted to the 20 to 80% rise of the transistor driver. The detector's offset moves 0.3 to 0.4 ps for every ps of that rise (attempt 5 below), so the shape of the edge matters as well as its rise, and whole-transistor lock runs read the loop 2 to 5 ps more negative than the settling runs (the design review, R4-2). The phase-domain divider now stops at div16. Its div16 is a tanh edge fitted to the transistor div16 of the align run, and it clocks divider_output (blocks/divider_output.spice), which holds the transistor /32 stage, the /64 stage that it also drives, the tap32 driver and their wire loads (scaffold note). Only the count up to div16 is phase-domain, and the detector sees the driver's own edge.

The /64 stage alternates its state, and with it the load on div32, so tap32 comes 2.7 to 4.4 ps later on every other cycle. The whole transistor top has the same alternation, which the old stand-in did not show. It raises the worst error over the last 32 cycles 1.4 to 3.0 ps above the mean, and the mean over an even number of cycles takes it out of the static error.

### Settling runs against whole-transistor lock runs

The whole-transistor lock runs (`SWAVELO_WHOLE_LOCK=1`) were made on the tree before the drawn prescaler returned, with the same blocks otherwise and the 1.1/2.2 um driver of attempt 5. We ran the mended settling runs on that tree's schematic prescaler through a scratch configuration, build/r42/schem.toml, which is signoff/swavelo.toml without the prescaler's layout key and with that tree's blocks/scl_div2.spice, each with `signoff sim build/r42/schem.toml loop --corner CORNER --out build/r42/schem_CORNER`. The figures are signed means over the last 32 reference cycles, early / late start, from the schematic (settling runs with the phase-domain tank and count):

| Corner | Whole transistor (ps) | Old settling runs, CI (ps) | Mended settling runs (ps) | Mended minus whole transistor (ps) | Mean of the two starts, whole transistor / mended (ps) |
|---|---|---|---|---|---|
| tt | -7.2 / -4.2 | -1.5 / -2.2 | -5.55 / -6.17 | +1.65 / -1.97 | -5.70 / -5.86 |
| ss_hot | -1.6 / +2.9 | +7.7 / +3.5 | +2.71 / -1.37 | +4.31 / -4.27 | +0.65 / +0.67 |
| ff_cold | -9.6 / -9.8 | -7.6 / -7.4 | -10.98 / -10.88 | -1.38 / -1.08 | -9.70 / -10.93 |

The mended runs agree with the whole transistor within 2 ps at tt and ff_cold for each start, and the means of the two starts within 0.2 ps at tt and ss_hot and 1.2 ps at ff_cold. At ss_hot the whole-transistor runs were still moving (by 2.2 and 8.6 ps over their last 64 cycles) and the two starts approach their settled error from opposite sides in both decks, so single starts differ by about 4 ps there while the means agree. The open-loop zeros of the mended deck are -6.26 ps at tt, +0.49 ps at ss_hot and -10.41 ps at ff_cold, against -2.07, +5.65 and -5.89 ps with the old stand-in.

The ff_cold run of the table had a finer divider guard than the bench now has (a sixth of the 35 ps div16 rise around the tap32 rise and half the tap32 rise around the other edges, from two div16 rises ahead). The bench now steps at a sixth of the tap32 rise and at the whole rise elsewhere, from 1.5 div16 rises ahead (scaffold note), and the tt and ss_hot runs of the table have that guard. The ff_cold early deck with the bench's guard (build/r42/leanff, a scratch copy with the 1.1/2.2 um driver) read -9.94 ps over the last 32 cycles and -12.16 ps over the 32 before, against -10.98 and -11.56 ps with the finer guard, so the guard moves the figure by about 1 ps at ff_cold. It took 35,281 time points against 44,486.

The mended settling runs cost more than the old ones. On the tt deck of the table the old stand-in took 27,458 time points and 171 s of CPU (build/r42/old) and the mended one 35,014 points and 319 s (build/r42/schem_tt, settle_early). The two ran at different times on the shared machine, so the CPU ratio of 1.9 carries the load as well, while the points rose by 28%. The rest comes from the 34 transistors of the two TSPC stages and the driver, which switch at four div16 edges a reference cycle. Over all the runs in this note the settling runs took 258 to 341 s each with the bench's guard, against about 4.4 minutes in CI before, and the whole bench 18.3 to 25.0 CPU-minutes a corner, against 20 to 25.

## Settling preset results and bench cost

The runs below have the settling preset and the 1.2 ns pulse guard, each with `signoff sim signoff/swavelo.toml loop --corner CORNER --out build/s3b/RUN`. Settling figures come from the settling runs (schematic reference buffer, detector, pumps, bias and filter, with the phase-domain tank and divider), the rest from transistor runs of the schematic. The CI columns are the last CI run, before these changes. Note that other blocks in the working tree changed between the runs (the output buffer's out_en path), which moves power and duty, not the settling figures.

| Figure | CI tt | tt (tt4) | CI ss_hot | ss_hot (ss3) |
|---|---|---|---|---|
| open-loop static error (ps) | | +12.47 | | +22.55 |
| integrator preset, early / late (mV from vlock) | 0 / 0 | -77.8 / +89.7 | 0 / 0 | -62.0 / +73.9 |
| start error, early / late (ps) | 568.7 / 631.3 | 566.8 / 632.6 | 568.1 / 632.3 | 567.0 / 633.2 |
| static error, early / late (ps, signed) | +16.56 / +16.55 | +12.72 / +12.88 | +6.09 / +3.95 | +24.55 / +20.51 |
| worst error over the last 32 cycles, early / late (ps) | 16.76 / 16.96 | 13.42 / 13.15 | 6.83 / 6.17 | 25.85 / 21.63 |
| mean over the 32 cycles before those, early / late (ps) | +16.76 / +16.73 | +14.09 / +12.16 | +6.11 / +29.83 | +27.49 / +17.48 |
| settle_drift_ps | 0.20 | 1.37 | 25.88 | 3.03 |
| settle_us | 0.632 | 0.400 | 0.864 | 0.560 |
| count errors, wrong-sign cycles | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| power (mW), duty (%) | 18.07, 51.0 | 18.37, 49.43 | 14.24, 47.97 | 14.41, 45.59 |
| tap64 edges missed in hold | 0 | 0 | 0 | 0 |

At ss_hot the two starts ended at +24.4 and +21.7 ps and were still closing on each other, by about 3 ps over the last 32 cycles, toward the open-loop rest point of +22.6 ps. The static error there is therefore about 22 ps, not the 4 to 6 ps of the CI run, whose figure came from runs without the pulse guard. The settled error at tt is about 12.8 ps, where the two starts met at the end (12.5 and 13.1 ps over the last cycles).

The CPU time (user and system) of each ngspice run, in seconds, with the machine at a load of about 10 on its 8 cores for the new runs and 8 or more for CI:

| Run | CI tt | tt (tt4) | CI ss_hot | ss_hot (ss3) |
|---|---|---|---|---|
| free (two runs) | 57.5, 56.9 | 67.3, 69.1 | 56.3, 54.8 | 69.9, 67.0 |
| align | 45.8 | 39.2 | 42.6 | 44.6 |
| open_ahead, open_behind | | 27.6, 27.8 | | 21.9, 22.6 |
| settle_early, settle_late | 306.7, 327.0 | 193.7, 197.1 | 296.0, 312.0 | 293.0, 298.0 |
| short_ahead, short_behind | 205.5, 207.9 | 205.2, 212.1 | 192.4, 190.9 | 235.8, 232.0 |
| hold | 143.0 | 111.3 | 128.5 | 110.8 |
| whole bench, bench_cpu_min (min) | 22.77 | 19.64 | 21.71 | 23.91 |

The short runs are the same decks in both, so their CPU time shows the load. At tt they took the same CPU as in CI within 2%, and the whole bench took 14% less. At ss_hot they took 23% more than in CI, and the whole bench took 10% more, which makes it roughly 10% cheaper at equal load. What was cut:

- The settling runs went from 2.0 us (249 cycles) to 176 cycles, with the pulse guard added.
- The hold run counts tap64 over the 40 ns from div_rst falling instead of waiting 20 ns first, so it runs 50 ns instead of 70 ns.
- In lock the detector pulses end 519 to 835 ps after the reference (ff_cold to ss_hot), so after the first 80 cycles of a settling run the pulse guard steps at 15 ps only up to the pulse end that the open-loop runs measure, plus 150 ps, instead of for 1.2 ns. The first 80 cycles keep the whole window, each through a guard card of its own, because the start pulses end up to 0.6 ns later. The settling runs took 4 to 9% fewer time points at tt and ss_hot (build/s4l/base_tt and new2_tt, base_ss_hot and new2_ss_hot), and every printed figure stayed within 0.005 ps at tt, ss_hot and ff_cold (ff_cold in a scratch clone against the CI run of db17624).
- The hold run now releases div_rst at 4 ns instead of 10 ns, because the kicked tank is at full swing 2 ns after the start, so it runs 44 ns. Its time points fell by 12% at tt and ss_hot with hold_tap64_missing unchanged (build/s4l/base_tt, new2_tt, base_ss_hot, new2_ss_hot).
- The align run stops 10 ns after release instead of 12 ns. The first feedback edge comes 8.5 to 9.0 ns after release at the three corners.
- The two open-loop runs (about 22 s each) are new.

## Earlier results

These runs predate the settling preset and the pulse guard. The table gives bench runs with the blocks as they stood when the runs started, each with `signoff sim build/h10/dev.toml loop_h10 --corner CORNER --out build/h10/loop_CORNER`. That configuration runs a copy of benches/loop.py that differs only in running two ngspice processes at a time instead of three, because three corners ran at once. The settling figures come from the settling runs, whose reference buffer, detector, pumps, bias and filter are the schematic and whose oscillator and divider are the phase-domain scaffold. Every other figure comes from transistor runs of the schematic. The early start has the reference 0.6 ns ahead of the feedback, the late start 0.6 ns behind.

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

The project row static_error_loop holds the settled loop's mean error over the last 32 reference cycles within 10 ps. We made six attempts. The first three, each with its figure:

1. The detector's true and complement outputs were matched within 5 ps (detector note). The pump bench's static phase error did not fall, because the pump switches steer near the rails, not at the outputs' crossing, and a cross-coupled output pair raised it to 41.9 ps at ss_hot.
2. A small gate capacitor on the detector's DN arm node makes DN end 20 to 40 ps after UP, which balances the main slice's charge at the switches' steering point. The pump bench's static phase error fell to 6.2 to 6.7 ps at the three corners, but the loop still settled about 40 ps early at tt and 48 ps early at ss_hot (runs build/h2/final2/CORNER, before attempt 3).
3. A two-inverter driver on tap32 gives the detector a feedback edge as sharp as the reference edge (divider note). The loop's static error became +6.0 ps at ss_hot (build/h13/loop_ss), +9.8 ps at ff_cold and +16.6 ps at tt (build/lead/loop_ff_cold and build/lead/loop_tt, settling runs with the phase-domain tank and divider, both starts within 2.3 ps of each other).

The figures of attempt 3 come from settling runs without the pulse guard, whose pump charge depended on where the time points fell. With the 1.2 ns pulse guard and the settling preset the static error is +12.9 ps at tt and +24.6 ps at ss_hot (build/s3b/tt4 and build/s3b/ss3), so the row is open at both corners. ff_cold has not been run with the guard.

### Time step

We checked the tt figure of attempt 3 against the time step, with scratch copies of the settling deck of the CI run (build/s3e/num and build/s3e/top, blocks as in attempt 3, no pulse guard):

- The deck started 16 ps from its lock point and ran for 0.8 us, once with the bench's edge guards and a 1 ns largest step and once with a 10 ps step everywhere. The means over the last 32 cycles were +22.2 and +20.4 ps, and both were still falling.
- With phase_kvco = 0 the tank stays at 4.000 GHz, and the reference source was moved by 4 ps a cycle over 160 ps around the feedback edge and back, as in the pump bench sweep. With a 10 ps step the change of C2 per cycle is a straight line of the error over the whole sweep (6.7 uV a cycle per ps at tt), and it crosses zero at +12.6 ps. With the edge guards alone the zero moves to +3.9 ps, and the line breaks between -28 and +10 ps, where the change per cycle jumps by 320 uV within 13 ps of error.
- A 5 ps step stopped with "timestep too small" at 22.6 ns on the pump bias trim node, so 10 ps is the finest step we have.

The same sweep at a 10 ps step gives the zero-charge skew of the top's detector and pumps at every corner:

| Sweep, 10 ps step | tt | ss_hot | ff_cold |
|---|---|---|---|
| zero-charge skew (ps, positive is feedback late) | +12.6 | +22.6 | +6.0 |
| settling run without pulse guard, CI, early start (ps) | +16.6 | +6.1 | +9.8 |
| ngspice run time of one sweep, loaded machine (s) | 580 | 713 | 497 |

The tt figure of attempt 3 is therefore the circuit's, within a few ps, and the sweeps agree with the pulse-guarded settling runs above within 0.3 ps at tt and 2.0 ps at ss_hot. The ss_hot figure of attempt 3 is not the circuit's. At a converged step the loop balances 22.6 ps late at ss_hot, so the row is open at ss_hot as well, and the settling runs without the pulse guard must not be quoted for this row.

### Pump bench against the top

The DN offset capacitor of attempt 2 was sized in the pump bench, which drives the same detector and pumps with slower edges than the top. At tt the reference reaches the detector with a 62 ps rise (20 to 80%), through its 20 fF wire estimate, and fb with a 117 ps rise from a stand-in for the TSPC output stage. In the top the two rises are 32 and 36 ps, since the tap32 driver of attempt 3. The pump bench reads -6.2 ps at tt with its 200 ps step and -6.3 ps with a 10 ps step, and ss_hot mismatch sample 8 reads -32.3 and -30.9 ps with the same two steps, so its step is adequate for its own edges. The two decks differ mostly in these edges, and the top's deck at a 10 ps step reads about 19 ps more than the pump bench at tt, 29 ps more at ss_hot and 12 ps more at ff_cold. This is why the capacitor over-corrects in the loop.

### Attempt 4: a smaller DN offset capacitor

A smaller capacitor makes DN end earlier and moves every zero toward negative errors. The loop figures below are signed means over the last 32 cycles of the CI settling decks (no pulse guard) with only the capacitor changed, and the pump figures are the zero-charge skews of the pump bench's sweep deck with the same change (build/s3e/cap and build/s3e/pumpcap).

| xmn_dn_arm_cap (W/L, um) | 0.6/1 (present) | 0.6/0.8 | 0.6/0.5 |
|---|---|---|---|
| settling run, tt, early / late start (ps) | +16.56 / +16.55 | +1.64 / not run | -0.30 / -4.58 |
| settling run, ss_hot, early start (ps) | +6.09 | not run | +4.45 |
| settling run, ff_cold, early start (ps) | +9.82 | not run | -10.20 |
| pump bench, ss_hot (ps) | -6.72 | not run | -19.37 |
| pump bench, ss_hot mismatch sample 8 (ps) | -32.28 | -41.49 | -52.11 |

The capacitor cannot come down. The mismatch row (40 ps, pump bench at ss_hot) leaves 7.7 ps toward negative errors in sample 8, and 20% less capacitor already used 9.2 ps of it. Making the two disarm devices four times larger again (2/0.6 um) brought sample 8 with the half capacitor back only to -42.5 ps. The settling figure at tt moved by 15 ps for 20% less capacitor, while half the capacitor moved the pump bench's nominal ss_hot figure by 12.6 ps, so the settling figures of this table show the broken characteristic of the time step section more than the capacitor. The capacitor stays at 0.6/1 um.

### Attempt 5: a slower tap32 driver

The pump bench does not see the tap32 driver, so a slower driver moves the loop's zero without touching the mismatch row. We sized the driver's output inverter down and ran the align run on transistors for its rise at the detector, then the 10 ps sweep with the phase-domain divider at that rise (build/s3e/drv and build/s3e/top).

| Output inverter (n/p, um) | tt | ss_hot | ff_cold |
|---|---|---|---|
| 3/6 (present): rise (ps), zero (ps) | 36.0, +12.6 | 44.6, +22.6 | 29.4, +6.0 |
| 2/4: rise (ps), zero (ps) | 46.6, +8.4 | 55.1, +18.3 | 39.2, +2.8 |
| 1.1/2.2: rise (ps), zero (ps) | 77.9, -2.5 | 88.9, +5.6 | 70.3, -6.8 |
| 1/2: rise (ps), zero (ps) | 84.8, -4.6 | 96.8, +3.0 | 77.1, -8.5 |

Each ps of extra rise moves the zero by 0.30 to 0.41 ps. With the 1/2 um inverter every corner lies within 10 ps in these sweeps, and ff_cold is the nearest at -8.5 ps. The 1.1/2.2 um inverter centres the corners better, with +5.6 ps at ss_hot, -6.8 ps at ff_cold and -2.5 ps at tt. Neither size is in the design. These are open-loop sweeps, which agree with the pulse-guarded settling runs within 2 ps for the present blocks, and the div bench, the loop bench with the pulse guard at every corner and the agree bench have not been run with a slower driver. The detector's two inputs would then have unequal edges on purpose, so its offset would follow the driver's rise over the corners.

### Result

The 1.1/2.2 um inverter then went into the design. The loop bench with the pulse guard and the settling preset gave these figures (build/lead/a5_loop_tt, a5_loop_ss and a5_loop_ff, schematic with the phase-domain tank and divider):

| Corner | open-loop zero (ps) | static error, early / late (ps) | settle_drift_ps | worst error, last 32 cycles (ps) |
|---|---|---|---|---|
| tt | -2.07 | -1.45 / -2.22 | 1.21 | 2.95 |
| ss_hot | +5.65 | +7.74 / +3.48 | 3.17 | 8.99 |
| ff_cold | -5.89 | -7.61 / -7.39 | 1.84 | 8.16 |

The row is met at every corner, by 2.3 ps at the nearest (ss_hot). The div bench at ss_hot and its -40 and 125 C points still divides to 5.5 GHz with the driver (build/lead/a5_div_ss). At ss_hot the two starts are still 4 ps apart after 176 cycles, closing on each other from opposite sides, so settled_loop stays open there. The same bench with 240 settling cycles at ss_hot (`SWAVELO_SETTLE_CYCLES=240`, build/lead/settle240_ss) gave a drift of 0.55 ps and static errors of +6.18 and +5.43 ps, both within 0.6 ps of the open-loop zero (+5.66 ps), so the row is met with 240 cycles. The two longer runs cost about 3 CPU-minutes more a corner (23.75 CPU-minutes for the bench at ss_hot), which CI's budget does not hold yet, so the bench keeps 176 cycles and settled_loop stays open. A preset that leaves less of the slow pole at ss_hot would close it without the longer runs.

The detector now sees unequal edges on purpose, about 32 ps from the reference buffer and 70 to 90 ps on tap32, and its offset follows the driver's rise over the corners. The pump bench drove fb through a stand-in for the TSPC output stage and the reference through a 20 fF wire, so its static phase error row described other edges than the loop's. It now drives the detector through the top's reference buffer and tap32 driver, and its zero-charge skew lies within 1.4 ps of the open-loop zero at every corner (pump note).

### Attempt 6: the tap32 driver on the mended settling runs

On the mended settling runs the 1.1/2.2 um inverter leaves the loop at -10.98 and -10.88 ps at ff_cold, outside the row, and at +2.71 and -1.37 ps at ss_hot (schematic prescaler, table above). A faster output inverter moves every corner toward positive errors. The corners span about 11 ps between ss_hot and ff_cold in the open-loop zeros, and at ss_hot the early start ends about 2.5 ps above the open-loop zero, because it has not settled after 176 cycles. Every run below is `signoff sim signoff/swavelo.toml loop --corner CORNER --out build/r42/RUN` with the drawn prescaler (extracted layout for scl_div2, schematic for the rest, phase-domain tank and count in the settling runs).

| Output inverter (n/p, um), run | Corner | tap32 rise (ps) | open-loop zero (ps) | static error, early / late (ps) | settle_drift_ps |
|---|---|---|---|---|---|
| 1.4/2.8, a6w14_ss | ss_hot | 72.4 | +6.76 | +9.17 / +5.35 | 3.03 |
| 1.3/2.6, a6_ss | ss_hot | 76.9 | +4.91 | +7.27 / +3.40 | 2.79 |
| 1.3/2.6, a6_ff | ff_cold | 60.0 | -6.89 | -5.32 / -5.68 | 0.57 |
| 1.3/2.6, a6_tt | tt | 67.0 | -2.17 | -1.56 / -2.50 | 0.77 |

The 1.4/2.8 um inverter met the row at ss_hot by only 0.8 ps, so we took 1.3/2.6 um, which puts ss_hot and ff_cold at about the same distance from the row. Each ps of rise moved the open-loop zero by 0.41 ps at ss_hot between the two sizes, and by about 0.34 ps at ff_cold against the 1.1/2.2 um run of the schematic prescaler above. The first inverter, which loads div32, is unchanged, and the div bench at ss_hot and its -40 and 125 C points still divides to 5.5 GHz (fmax_ghz = 5.5, release_cycles 35, 36 and 35, divider_ma 1.406, 1.383 and 1.406, `signoff sim signoff/swavelo.toml div --corner ss_hot --out build/r42/div_ss`, schematic TSPC chain with the drawn prescaler).

The loop bench gave these figures with the 1.3/2.6 um inverter (build/r42/a6_tt, a6_ss and a6_ff). Settling figures come from the settling runs, the rest from transistor runs of the top.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, trim code | 9, 4 | 12, 3 | 6, 5 |
| tap32 rise at the detector, 20 to 80% (ps) | 67.0 | 76.9 | 60.0 |
| open-loop zero (ps) | -2.17 | +4.91 | -6.89 |
| static error, early / late (ps, signed) | -1.56 / -2.50 | +7.27 / +3.40 | -5.32 / -5.68 |
| static_error_ps, margin to the 10 ps row (ps) | 2.50, 7.50 | 7.27, 2.73 | 5.68, 4.32 |
| settle_drift_ps | 0.77 | 2.79 | 0.57 |
| worst error over the last 32 cycles, early / late (ps) | 3.61 / 5.24 | 10.20 / 6.17 | 7.00 / 6.74 |
| start error, early / late (ps) | 565.8 / 631.9 | 565.5 / 633.3 | 568.2 / 630.6 |
| settle_us | 0.368 | 0.456 | 0.288 |
| count errors, wrong-sign cycles | 0, 0 | 0, 0 | 0, 0 |
| power (mW), clk_out duty (%) | 18.36, 51.01 | 14.48, 47.99 | 23.27, 52.59 |
| tap64 edges missed in hold | 0 | 0 | 0 |
| settle_early, settle_late CPU (s) | 257.8, 266.0 | 307.6, 337.9 | 323.4, 313.1 |
| bench_cpu_min | 20.90 | 20.59 | 24.99 |

static_error_loop is met at every corner, by 2.7 ps at ss_hot, 4.3 ps at ff_cold and 7.5 ps at tt, so the 3 ps margin is reached at tt and ff_cold and not at ss_hot. The ss_hot figure is the early start, which is still falling onto the open-loop zero (+9.86 ps over the 32 cycles before the last 32, +7.27 over the last), so its settled error lies nearer +5 ps. settled_loop is met at tt and ff_cold and stays open at ss_hot with 2.79 ps. The alternation of the /64 stage puts the worst error 1.1 to 2.9 ps above the mean. A 1.25/2.5 um inverter moves ss_hot about 1 ps down. Run at ss_hot only (build/r42/a7w125_ss), it gave a 79.3 ps rise, an open-loop zero of +3.81 ps and static errors of +6.32 and +2.43 ps (settle_drift_ps 2.75), which meets the row by 3.7 ps there. At ff_cold (build/r42/a7w125_ff) it gave a 62.2 ps rise, an open-loop zero of -7.94 ps and static errors of -5.92 and -6.11 ps (settle_drift_ps 0.43), which meets the row by 3.9 ps. We took the 1.25/2.5 um inverter into the design for this margin, since tt lies between the two other corners and the 1.3/2.6 um inverter left 7.5 ps of margin there.

### Result

With the 1.25/2.5 um inverter and the settled tuning points of the resized bank (oscillator note), the CI run of commit feeba12 gave these figures (schematic with the extracted prescaler, settling runs with the phase-domain tank and count):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, trim code | 9, 4 | 13, 3 | 5, 5 |
| Kvco in the top (MHz/V), vctrl preset (V) | 152.4, 0.975 | 171.1, 0.789 | 131.4, 1.131 |
| tap32 rise at the detector, 20 to 80% (ps) | 69.3 | 79.4 | 62.3 |
| open-loop zero (ps) | -3.13 | +3.77 | -7.86 |
| static error, early / late (ps, signed) | -2.54 / -3.48 | +6.34 / +2.16 | -5.92 / -6.05 |
| margin of static_error_loop (ps) | 6.52 | 3.66 | 3.95 |
| settle_drift_ps | 0.41 | 3.04 | 0.42 |
| worst error over the last 32 cycles, early / late (ps) | 4.06 / 5.14 | 10.87 / 5.94 | 7.18 / 7.83 |
| start error, early / late (ps) | 565.7 / 631.7 | 564.2 / 632.6 | 567.1 / 629.0 |
| settle_us | 0.368 | 0.440 | 0.280 |
| power (mW), clk_out duty (%) | 18.35, 51.02 | 14.49, 47.98 | 23.26, 52.60 |
| bench_cpu_min | 26.18 | 25.21 | 29.65 |

The static error is centred between ss_hot and ff_cold with 3.7 to 6.5 ps of margin. At ss_hot the early start is still falling onto the open-loop zero after 176 cycles (+8.81 ps over the 32 cycles before the last 32), so settled_loop stays open there with 3.04 ps, and the settled error lies nearer +4 ps.

`make lock` on the same design (whole-transistor lock runs at tt with the extracted prescaler, 1.6 us after release from the first preset, build/signoff/swavelo.sim.loop, 109 CPU-minutes for the bench on the Intel Xeon at 2.00 GHz beside the CI run) gave these signed means over the last 32 reference cycles, against the CI settling runs at tt:

| Start | Whole transistor (ps) | Settling runs, CI (ps) | Settling minus whole transistor (ps) |
|---|---|---|---|
| early | -3.97 | -2.54 | +1.43 |
| late | -2.07 | -3.48 | -1.41 |
| mean of the two | -3.02 | -3.01 | +0.01 |

The two agree within 1.5 ps for each start at tt. The whole-transistor runs start from the first preset and not from the settling preset, so they overshoot (the late start by about 170 ps) and were still moving by 1.96 ps over their last 64 cycles, from opposite sides, while their mean had settled. settle_us is 0.648 there against 0.368 in the settling runs for the same reason. Power is 18.33 mW. doc/plots/lock_transient.png is drawn from these runs. The whole-transistor runs were not repeated at ss_hot and ff_cold on this design.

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
- The first open-loop runs for the settling preset held the error at +100 and -100 ps (build/s3b/tt1). Their line put the integrator's rest at -2.5 ps and gave a complex pole pair, so the bench stopped, while the closed loop had settled near +16.6 ps at tt in CI. The detector and pumps are far from linear near zero. Further open-loop runs of the tt deck at fixed errors (scratch decks in build/s3b/dev, cycle means over cycles 6 to 14) gave the change of C2 per cycle and the level of main below:

  | Error (ps) | C2 change per cycle (uV) | main (V) |
  |---|---|---|
  | -99.7 | -627.6 | 0.8640 |
  | -18.2 | -243.0 | 0.8733 |
  | +0.1 | -7.6 | 0.8898 |
  | +19.9 | +44.0 | 0.8875 |
  | +39.9 | +219.6 | 0.8947 |
  | +99.8 | +661.8 | 0.9216 |

  These runs had no pulse guard. The integral gain read 12.9 uV a cycle per ps from -18 to 0 ps, 2.6 from 0 to +20 ps and 8.8 from +20 to +40 ps, and main was not monotonic between 0 and +20 ps. With the first pulse guard (0.7 ns, see below) the runs at -18.2 and +19.9 ps gave -207.2 and +51.3 uV a cycle and main at 0.8809 and 0.8916 V (build/s3b/tt3). Their gains, 6.8 uV a cycle per ps on C2 and 0.28 mV per ps on main, are close to those between the unguarded runs at +-100 ps (6.5 and 0.29), so much of the curvature near zero came from the time points at the pulse ends. The runs now hold +20 and -20 ps.
- With the new preset and 160 cycles (build/s3b/tt2 and build/s3b/ss1, without the pulse guard) the settling runs still ended off their final error. At tt the early start stayed between -10 and +5 ps from 0.35 to 1.05 us and was still rising at the end (+12.6 ps over the last 32 cycles, +1.5 ps over the 32 before), and the late start sat at 26 to 30 ps from 0.43 to 0.91 us. At ss_hot the early start sat at 17 to 21 ps from 0.55 to 1.2 us and then fell to 6 ps within about 0.1 us, while the late start reached 6.3 ps at 0.55 us and stayed there. The same tt decks with the pulse guard (scratch decks g1_early and g1_late in build/s3b/dev) showed no plateau. Both approached about 13 ps smoothly from either side, near the open-loop rest point of +14.0 ps. With that guard in the bench, the open-loop runs put the rest point at +12.3 ps, and the settling runs ended at +12.3 and +12.9 ps (build/s3b/tt3). The plateaus therefore came from the time points at the pump pulse ends, the cause suggested in the entry before last, and the guard is now part of the settling and open-loop runs.
- The settling runs read the loop's static error 2 to 5 ps more positive than whole-transistor lock runs, and at ff_cold they showed 2.4 ps of margin where the whole transistor loop had 0.2 ps (the design review, R4-2). The phase-domain divider gave the detector a tanh edge fitted only to the 20 to 80% rise of the transistor driver, while the detector's offset depends on the whole shape of the edge. On the same tree and tt preset, the old stand-in's settling deck read -1.45 ps over the last 32 cycles of the early start and the mended deck -5.55 ps, against -7.2 ps for the whole transistor (build/r42/old, a scratch copy of the schem_tt deck with the old stand-in, and build/r42/schem_tt). The settling runs now clock the transistor /32 stage, /64 stage and tap32 driver from a phase-domain div16 (transistor tap32 edge, above).
- The first pulse guard stepped at 15 ps for only 0.7 ns after each reference edge (build/s3b/tt3 and build/s3b/ss2). A convergence check on the ss_hot open-loop run at +18.8 ps gave these changes of C2 per cycle (scratch decks in build/s3b/dev): 8.0 uV with 15 ps for 0.7 ns, -2.3 uV with 5 ps for 0.7 ns, -17.2 uV with 15 ps for 1.2 ns and -17.9 uV with 5 ps for 1.0 ns. Something in the detector or pumps still switches between 0.7 and 1.2 ns after the edge, and 26 uV a cycle is about 6 ps of error at the integral gain there (4.4 uV a cycle per ps). The guard now runs for 1.2 ns.
