# Loop analysis and model bench

## Loop transfer function

The loop is the dual-path filter of the Kan thesis (section 3.3, Figure 3.4) with the finite op-amp, the R4 C4 pole and the detector's sampling delay added. model/loopgain.py holds it, and the model bench, the noise budget and the agree bench all read the loop from there.

The main pump drives the inverting input (main) of the op-amp, whose feedback capacitor C2 integrates. The auxiliary pump drives R1 || C1 at the non-inverting input (aux). The op-amp output (out) reaches vctrl through R4, with C4 to ground. We model the op-amp as a single pole,

    A(s) = a0 / (1 + s a0 / wt),    wt = 2 pi GBW,

and write Cm for the capacitance at main other than C2 (op-amp input, pump drain, wire), Ca for the capacitance at aux other than C1, and Cv for the capacitance at vctrl other than C4 (varactor, wire). These three come from the node deck of the block measurements.

With a current i injected into aux, the aux node is at i Za with Za = R1 / (1 + s R1 (C1 + Ca)). With a current i injected into main, charge balance at main with out = A (v_aux - v_main) gives

    v_out = (v_aux s (C2 + Cm) - i_main) / (s (C2 + (C2 + Cm) / A(s)))

so the transimpedances to vctrl are

    Z_main(s) = -H4(s) / D(s)
    Z_aux(s)  = Za(s) s (C2 + Cm) H4(s) / D(s)
    D(s)      = s (C2 + (C2 + Cm) (1/a0 + s/wt))
    H4(s)     = 1 / (1 + s R4 (C4 + Cv))

With an ideal op-amp and no parasitics, B Z_aux - Z_main reduces to equation 3.6 of the Kan thesis, (1 + s R1 (C1 + B C2)) / (s C2 (1 + s R1 C1)) per main-pump ampere. The op-amp adds a pole near GBW (C2 / (C2 + Cm)) and scales the aux path by (C2 + Cm) / C2, which is the 1 + C3/C2 of the thesis' equation 3.4.

The sign chain is the plan's: a reference lead (UP) sinks i_main / 2 pi per radian from main and sources i_aux / 2 pi per radian into aux, and Kvco is positive. The oscillator turns vctrl into output phase as 2 pi Kvco / s, and the detector sees that phase divided by N. The detector samples once a reference period, which we take as a delay of half a period. The open loop is therefore

    L(s) = (i_aux Z_aux(s) - i_main Z_main(s)) Kvco / (s N) exp(-s T_ref / 2)

which is a positive constant over s^2 at low frequencies. Without the parasitic and op-amp terms the crossover is fc = i_main B R1 Kvco / (2 pi N), the thesis' equation 3.8.

| Function | Returns |
|---|---|
| open_loop(loop, f) | L(j 2 pi f) |
| crossover(loop) | unity-gain frequency fc and the phase margin 180 + arg L(fc), in Hz and degrees |
| closed_loop_3db(loop) | frequency where L / (1 + L) falls 3 dB below its low-frequency value |
| filter_transimpedance(loop, f, node) | Z_main or Z_aux, volts at vctrl per ampere into the node |
| vctrl_to_phase(loop, f) | oscillator output phase per volt at vctrl, 2 pi Kvco / s |
| from_loop(measured, band, trim, f_ref) | the Loop at a lock point, from the block measurements |

The loop bandwidth is fc, the unity-gain frequency of the open loop, where the phase margin is read (Kan thesis, section 3.4). The crossover search requires exactly one fall of |L| through unity between 10 Hz and 10 GHz. The phase is unwrapped from low frequencies, so a margin beyond 180 degrees is not folded back. The closed-loop -3 dB frequency is printed beside fc. It is 1.6 to 1.8 fc for this loop because of its peaking.

from_loop takes Kvco at the lock point as the slope, at the control voltage where the band reaches N f_ref, of a parabola through the three nearest points of the measured tuning curve. The block measurement places these points 0.1 V apart from VCM - 0.4 V to VCM + 0.4 V, so the parabola follows the varactor's bend. The pump currents are the measured ones at the trim code, and the op-amp gain and GBW, R1, C1, C2, R4 and C4 are the ones measured at the corner.

With the plan's values (24 uA and 120 uA, 22.3 kohm, 0.45 pF, 4.2 pF, 5 kohm, 1 pF, 60 dB, 60 MHz, 150 MHz/V, 125 MHz, no parasitics) the functions give fc = 2.04 MHz, 64.9 degrees, a closed-loop -3 dB frequency of 3.27 MHz and 1.09 dB of peaking, against 2.05 MHz, 65 degrees, 3.28 MHz and 1.1 dB in the design review (DR-1).

## Filter area

model/area.py reads every cap_mim_m3_1 in blocks/loop_filter.spice and blocks/opamp.spice and assigns each by its nodes: C2 joins main and out, C1 joins aux and vss, C4 joins vctrl and vss, and every capacitor in the op-amp counts as compensation. A capacitor in the filter with other nodes is an error. The drawn area is w times l. Capacitance uses the kit's typical values (2.00 fF/um^2 and 0.19 fF/um of edge, each side 0.025 um shorter than drawn).

The dual path's loop gain per main-pump ampere is K (1 + s tz) / (s^2 C2 (1 + s tp)), with tz = R1 (C1 + B C2) and tp = R1 C1. A passive filter (R in series with Cz, shunted by Cp) driven by a pump current Ip has the same form with Ip / (Cz + Cp) in place of i_main / C2, tz = R Cz and tp = R Cz Cp / (Cz + Cp). We compare against two such filters with the same fc, zero and pole, each with the same R4 C4 pole:

| Passive filter | Fixed | Cz | Cp |
|---|---|---|---|
| Same resistor noise (filter_area_ratio) | R = R1 | C1 + B C2 | C1 (C1 + B C2) / (B C2) |
| Same current (filter_area_ratio_same_current) | Ip = i_main | C2 - Cp | C2 C1 / (C1 + B C2) |

With R = R1 the pump current comes out (1 + C1 / (B C2))^2 times the auxiliary current, about 4% above it. With Ip = i_main the resistor is tz / Cz, about B R1. Neither filter depends on Kvco or on the pump currents, so the ratios follow the drawn capacitors and B alone. Each passive capacitor is drawn as one MIM square, and C4 is added to both. With the filter and op-amp netlists as they stand, the ratios are 0.27 and 1.21 (6.3 pF in the dual path against 23.0 pF and 5.2 pF of passive capacitance).

## Tests

tests/test_loopgain.py checks the functions on loops with known answers:

- An analytic type-2 loop, L = K (1 + s/wz) / s^2 with the zero at fc/6 and |L| = 1 at fc. crossover must return fc and atan(6) = 80.54 degrees, and closed_loop_3db must return 1.1499 fc, the root of 37 x^4 - (36 + 2 sqrt(37)) x^2 - 1 = 0 with x = f / fc. The two figures are 15% apart, so one reported as the other fails. This is repeated at 0.5, 2 and 7 MHz.
- Doubling the pump currents or halving Kvco must move fc by more than the test's tolerance.
- The sign chain: the main path is -1 / (s C2), the auxiliary path is +R1 below its pole, the low-frequency loop is negative real, and the detector currents have the plan's signs. A loop with the auxiliary current reversed has no single crossing and fails.
- Each pole alone: C1 with R1, R4 with C4 and the op-amp at GBW each give -45 degrees and 1/sqrt(2) at their own frequency, the finite gain scales the integrator by 1 + 1/a0, Cm scales the aux path by (C2 + Cm) / C2, and the sampling delay turns the phase by 360 f T_ref / 2.
- The planned loop against the design review's figures (DR-1).
- from_loop on a written measurement dictionary: the trim code's currents, Kvco on a straight and a bent curve, and failures for a band that does not reach the target, a missing band or part, a trim code out of range and a falling or short curve.
- A Loop with a negative, zero, missing, NaN, infinite or text value fails.

We ran the tests against copies of loopgain.py with a planted error each. A reversed main path, an auxiliary current doubled in the detector, a full period of sampling delay, a -6 dB level in place of -3 dB, the -3 dB frequency returned as fc, and a reversed integrator were each caught (2 to 10 failing tests each).

tests/test_area.py checks the area on small netlists in tests/cases/area against values computed by hand: two 20 um squares for C2, a 10 um square for C1, a 20 um square for C4 and a 15 um square of compensation. It also checks a changed C1, a capacitor between unknown nodes, a missing compensation capacitor and a missing file.

## Model bench

benches/model.py is the command bench "model". At each corner it measures the blocks through the corner's header and netlist (benches/block_figures.py), fits the behavioural model (model/fit.py), and runs cold starts of the model with the real logic in Icarus from reset at 121.9, 125 and 128.1 MHz. The logic chooses the band and the trim code. The bench reads both at the loop release and builds the Loop there, with Kvco from the measured tuning points where that band runs at 32 times the reference (from_loop), and the pump currents measured at that trim code.

| Figure | Meaning |
|---|---|
| bw_min_mhz, bw_max_mhz | least and greatest unity-gain frequency over the three references |
| pm_min_deg | least phase margin over the three references |
| bw3db_max_mhz | greatest closed-loop -3 dB frequency over the three references |
| lock_time_us | rst_n rising to the later of lock rising (for good) and the last reference edge with more than 50 ps of phase error, worst over the three references and the band 0 case |
| jitter_ps | the noise budget (benches/noise_sources.py for the sources, model/noise.py for the arithmetic) with the Loop at 125 MHz |
| filter_area_ratio, filter_area_ratio_same_current | model/area.py with B read from the measured pump currents |

For each reference the bench also prints the band, the trim code, the control voltage, Kvco from the measured points and from the fitted curve, fc, the phase margin, the closed-loop -3 dB frequency, the lock time and the first detector comparison after the loop release (its length, and whether UP led), under names that begin with the reference (ref_121_9 and so on).

The band 0 case is the plan's worst case for the search, a target that lies in band 0 at a 121.9 MHz reference. At no corner does band 0 reach 3.9 GHz, so the bench scales every band's fitted curve by one factor that puts band 0 at 32 times 121.9 MHz at VCM (band0_curve_factor, 1.02 to 1.12) and runs a cold start at 121.9 MHz on it. The search then ends in band 0 after its extra count, and the case enters lock_time_us. Its loop figures use the scaled curve's Kvco and are printed under band0 but do not enter the bandwidth and margin rows, which belong to the real curves. A cold start is stretched by 125 MHz over its reference, since the search windows are counted in reference cycles.

A cold start ends once lock has stayed high for about 2 us, or at its full length if that never happens. An RC of 0.5 us on the lock pin drives ngspice's `stop when` at 98% of the supply. The model has no noise, and a loop whose phase error has stayed inside the lock window for 2 us (250 reference cycles) does not leave lock later. In the cold starts of the last CI run (commit 1952769, all three corners) the phase error settled at most 0.77 us after lock rose (ss_hot, 121.9 MHz). Cutting those runs' waveforms at 1, 1.5 and 2 us after lock gave the same lock time as the full runs in all twelve starts, while a cut at 0.5 us left two ss_hot starts unsettled, which fails the bench. The stop saves a large part of the run, because the model takes three to four times as many time points per microsecond in lock as during the search. The release-phase sweep keeps full runs.

The bench checks fc and the phase margin against a small-signal run of the model itself at the lock point of each of the three references. The loop gain in this check takes the fitted curve's Kvco, which is what the model runs on. The model is preset in lock in the same band and trim code, and the reference is stepped by +100 ps in one run and by -100 ps in another (model/macro.py), half their difference being the step response. The bench takes this sampled step response, times each sample from the first moved reference edge, and transforms its differences into the closed-loop response H. The open loop is H / (1 - H), and its unity-gain frequency and margin are read as above (measure/coldstart.py). The bench fails when fc differs by more than 5% or the margin by more than 4 degrees, and prints the gaps as fc_gap_pct and pm_gap_deg for each reference. The bench runs each step for 2 us after it (macro.small_signal takes 4 us by default). The step response is then within 0.6% of its final value, and cutting the 4 us responses of the last CI run at 2 us moved fc by under 0.05% and the margin by under 0.05 degrees at every corner and reference.

The margin allows for the detector's sampling. The loop gain counts it as a delay of half a reference period (3.0 degrees at 2.1 MHz), while the sampled response of the model shows less, so the margin of the loop gain is the lower of the two. The samples are timed from the moved edge, not from the nominal step time (see Design failures).

The bench also fails when a cold start does not assert lock for good, when cal_fail is high at the end, when the phase error has not settled within 50 ps by the end of the run, or when the band 0 case ends in another band. These failures are reported after the figures have been printed.

measure/coldstart.py holds the readings of a cold start. tests/test_coldstart.py checks them on written waveforms: a known exponential settling from 0.6 ns against lock asserted before and after the phase has settled, a lock that falls and rises again, the sign of the first detector comparison for both signs of the error, the bit order of the band and trim buses, and failures for a run that never locks, loses lock at the end, raises cal_fail, sees rst_n rise more than once, lacks a signal or ends unsettled. The small-signal reading is checked on a sampled type-2 loop, with and without a delay, and the transform of a step response on a first-order sampled loop, y[k] = 1 - a^k, whose H(z) is known. A response that does not start at its moved edge, or has uneven, too few or NaN samples, fails.

## Release-phase sweep

The sweep runs the model bench at ss_hot with SWAVELO_MODEL_SWEEP=release (make release_sweep). It takes the band that the fitted curve places nearest 4.0 GHz at VCM, and moves the reference so that the target lies 0.7 band step from that band at VCM, on the side where the varactor reaches least within the op-amp's swing. The band is written to BAND_OVR and CTRL selects band override and starts the sequence, so the logic counts that band, trims from its count error and releases the loop 0.7 step off. rst_n is released at eight points spread over one reference period. For each point the sweep prints the band, the trim code, the lock time, the time from the loop release to lock and the first detector comparison.

The transistor prescaler runs through div_rst, so the first TSPC stage toggles on its next rising edge, up to one 2 GHz period after the release. The model's divider takes that delay as prescaler_phase (0 to 1 of a prescaler period, model note), and the sweep runs the eight release phases at prescaler_phase 0 and 1. The first error grows linearly with it, so the two ends bound the phases between them. The sweep prints each run's lock time, acquisition and first detector comparison, and the worst lock time and widest first comparison over all sixteen.

We ran the sweep with `make release_sweep` at ss_hot (source: model, with a block measurement of the schematic at ss_hot made by the same run, build/sweep/release_phase). The fitted curve puts band 12 nearest 4.0 GHz, and the varactor reaches 1.42 band steps below its VCM frequency, so the reference was 123.6495 MHz. Every run kept band 12, and every first comparison was an UP pulse, the feedback late.

| Prescaler phase | First comparison (ps, UP) | Loop release to lock (us) | Lock time from reset, eight release phases (us) |
|---|---|---|---|
| 0 | 1130.7 | 0.974 | 11.793 to 11.808 |
| 1 | 1631.9 | 1.039 | 11.850 to 11.865 |

A whole prescaler period adds 501 ps to the first error and 65 ns to the acquisition. From one release phase to the next the lock time falls by about 1 ns, the shift of the reset release itself, except from the first phase to the second, where lock comes one reference cycle earlier as well. The worst lock time is 11.865 us, at prescaler phase 1. The model bench's cold starts therefore all take prescaler phase 1, at the same CPU cost. With it the bench gave lock_time_us = 41.764 us at tt, 42.019 us at ss_hot and 41.600 us at ff_cold, each from the band 0 case, and first comparisons of 1351.6 to 1403.8 ps at tt, 1705.3 to 1721.2 ps at ss_hot and 1143.9 to 1187.6 ps at ff_cold, all UP (`signoff sim signoff/swavelo.toml model --corner CORNER --out build/release_model_CORNER`, model with blocks measured on the schematic, 7.14, 6.90 and 6.75 CPU-minutes). The CI run of 2ce98eb, with the divider released at prescaler phase 0, had read 41.72 us at ss_hot. The sweep took 27.45 CPU-minutes, of which 5.53 went to the block measurement, on the Intel Xeon at 2.00 GHz with three runs side by side. `make release_sweep` runs the sweep as a bench of its own, because it prints none of the model bench's rows. A run of that target on 2026-12-22 (model, blocks measured on the schematic at ss_hot) printed the same figures and no failure in 21.23 CPU-minutes.

The sweep's band is overridden, so the logic counts only once, and the lock time is shorter than after a full search. An earlier sweep without the prescaler phase (build/h5b/sweep_ss_hot, a block measurement of an older tree at ss_hot) gave a 994 ps first comparison at 124.1587 MHz and lock 0.938 us after the loop release at all eight phases.

## Results

The figures below come from the model (source: model), with every block measured on the schematic at the corner. They were made by the bench "model" in a development configuration that includes signoff/swavelo.toml (`signoff sim CONFIG model --corner CORNER`), with the trim table generated from the block measurements of the same three corners (see Design failures). The oscillator core, the output buffer, the detector and the pumps were being changed in the tree during these runs, so the three runs saw slightly different trees. The `git diff --stat` at the start of each run is kept beside it (build/h11/tree_m_CORNER.txt).

| Figure | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| bw_min_mhz | 1.941 | 1.753 | 2.006 | at least 1.5 |
| bw_max_mhz | 2.104 | 1.867 | 2.138 | at most 2.5 |
| pm_min_deg | 61.92 | 60.73 | 62.73 | at least 55 |
| bw3db_max_mhz | 3.591 | 3.308 | 3.446 | stretch |
| lock_time_us | 41.64 | 41.84 | 41.61 | at most 45 |
| jitter_ps | 0.50 | 0.81 | 0.40 | at most 1.5 |
| filter_area_ratio | 0.272 | 0.272 | 0.272 | stretch |
| filter_area_ratio_same_current | 1.206 | 1.206 | 1.206 | stretch |

Every row of the bench is met at every corner. These runs and the ones below predate the resized cap bank and varactor bias. The figures after the resizing are in the oscillator note (section Loop gain).

The lock point of each case:

| Corner | Case | Band | Trim code | vctrl (V) | Kvco, measured points (MHz/V) | Kvco, fitted curve (MHz/V) | fc (MHz) | Margin (deg) | -3 dB (MHz) | Lock time (us) | Run end (us) | First comparison (ps, UP) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 121.9 MHz | 6 | 5 | 0.976 | 136.7 | 135.0 | 2.040 | 62.13 | 3.453 | 36.97 | 40.89 | 839, yes |
| tt | 125.0 MHz | 8 | 6 | 1.061 | 131.7 | 128.9 | 2.104 | 61.92 | 3.591 | 36.14 | 40.01 | 863, yes |
| tt | 128.1 MHz | 11 | 2 | 0.816 | 180.2 | 189.3 | 1.941 | 62.69 | 3.225 | 35.59 | 39.06 | 787, yes |
| tt | band 0 case, 121.9 MHz | 0 | 4 | 0.900 | 132.7 | 132.7 | 1.778 | 63.13 | 2.890 | 41.64 | 45.45 | 816, yes |
| ss_hot | 121.9 MHz | 10 | 2 | 0.807 | 171.4 | 176.4 | 1.753 | 61.47 | 3.047 | 37.56 | 40.87 | 1085, yes |
| ss_hot | 125.0 MHz | 12 | 2 | 0.776 | 183.3 | 188.2 | 1.867 | 60.73 | 3.308 | 36.78 | 39.95 | 1073, yes |
| ss_hot | 128.1 MHz | 13 | 3 | 1.010 | 165.1 | 168.5 | 1.852 | 60.91 | 3.267 | 35.75 | 39.20 | 1159, yes |
| ss_hot | band 0 case, 121.9 MHz | 0 | 4 | 0.854 | 137.7 | 137.7 | 1.741 | 61.56 | 3.019 | 41.84 | 45.47 | 1103, yes |
| ff_cold | 121.9 MHz | 2 | 7 | 1.098 | 106.6 | 110.1 | 2.006 | 62.76 | 3.196 | 36.98 | 40.90 | 829, yes |
| ff_cold | 125.0 MHz | 5 | 6 | 1.035 | 122.8 | 112.6 | 2.093 | 62.73 | 3.362 | 36.06 | 39.98 | 815, yes |
| ff_cold | 128.1 MHz | 8 | 4 | 0.908 | 151.4 | 142.7 | 2.138 | 62.73 | 3.446 | 35.28 | 39.07 | 785, yes |
| ff_cold | band 0 case, 121.9 MHz | 0 | 4 | 0.946 | 106.0 | 106.0 | 1.535 | 62.41 | 2.339 | 41.61 | 45.43 | 795, yes |

In every start the first comparison after the loop release was an UP pulse about as long as the divider chain's delay, so the feedback edge came after the reference edge, as the model's retimed release makes it (the analog top has no such retiming, loop note, section Top). The small-signal check agreed within 0.25% in fc and 1.7 to 2.4 degrees in margin at every reference, the margin of the loop gain being the lower.

Kvco at the lock points ranges from 107 to 183 MHz/V over the corners and references (measured points), wider than the 137 to 170 MHz/V of the plan, because the lock point moves along the varactor curve. The trim brings fc to 1.75 to 2.14 MHz. The fitted curve and the measured points give Kvco within 5% of each other at tt and ss_hot, but at ff_cold the fitted curve is 8% low at 125 MHz (band 5, 1.035 V) and 6% low at 128.1 MHz. The rows take the measured points, and the small-signal check the fitted curve.

The band 0 case scales the curves by 1.065 at tt, 1.121 at ss_hot and 1.021 at ff_cold. Its lock time includes the extra 512-cycle count of band 0 and is the longest at every corner, 41.6 to 41.8 us.

The bench with its present run lengths (cold starts stopped 2 us after lock, the detector deck on its grid, the CPU cuts below) was run at tt and ff_cold, also before the resizing, with `signoff sim signoff/swavelo.toml model --corner CORNER` (source: model, every block on the schematic):

| Figure | tt | ff_cold |
|---|---|---|
| bw_min_mhz | 1.9419 | 2.0058 |
| bw_max_mhz | 2.1040 | 2.1381 |
| pm_min_deg | 61.92 | 62.73 |
| bw3db_max_mhz | 3.5904 | 3.4458 |
| lock_time_us | 41.666 | 41.592 |
| jitter_ps | 0.4955 | 0.4004 |

## CPU time

CPU time is user and system time, from /usr/bin/time around signoff sim for the whole bench and from the bench's own printed figures (getrusage) for the parts. The machine is shared, and the same deck took up to 1.5 times as long from one run to the next, so only large differences can be put down to a change.

| Part | tt | ff_cold |
|---|---|---|
| Detector deck (CPU-s) | 33.6 | 40.8 |
| Tuning (CPU-s) | 171.1 | 262.7 |
| Block measurement (CPU-min) | 4.64 | 6.38 |
| Bench in all (CPU-min) | 8.22 | 9.75 |

These are the runs of the table above (load average 2 to 8). The tuning at ff_cold took twice what it took in an earlier run at the same corner (140 s), and its cause was not looked into.

The bench takes 7 to 8 CPU-minutes a corner on this machine, against the 4 that the budget asks for. An earlier count, from six runs of the bench in CI, put the budget at 5 CPU-minutes a corner. The tuning (26 points of about 5.5 s each), the four cold starts (30 to 40 s each), the detector deck and the divider deck (about 33 s) are most of it, and none of them has a step, a window or a repeated measurement that could go without moving a figure. A tuning point costs about 1.1 s of set-up and 1.3 s for each nanosecond it runs (three points at tt, 1.9 s each when stopped at 0.6 ns and 6.3 s each at 4 ns).

The following cuts were made for the CI budget, because the last CI run before them spent 31 CPU-minutes on this bench and as much again on the planted fault:

- Band 8 is measured at 9 points (no longer at VCM ± 0.4 V), and bands 0 and 15 only at 0.3 V besides VCM, where the mapping error is largest. The tuning takes 26 points. The reasons are in the noise note (section Block measurements at the corner).
- A cold start stops about 2 us after lock rises (see Model bench).
- The small-signal runs go on for 2 us after the step.
- The compliance sweeps step 50 mV, and the pump and op-amp decks go straight to gmin stepping.
- The impulse sensitivity takes 10 kicks of each kind instead of 20.

With `signoff sim signoff/swavelo.toml model --corner CORNER` before and after these cuts (source: model), every row kept its figure at tt. At ff_cold the bandwidth, margin and -3 dB rows kept theirs, lock_time_us moved from 41.600 to 41.592 us and jitter_ps from 0.4002 to 0.4005 ps. The band 0 case at ff_cold read Kvco 2% higher (106.0 to 108.2 MHz/V), because its scaled band 0 curve no longer has a measured point at 1.5 V. The fitted curve's Kvco at the three lock points moved by 0.3% to 2.1%, and the small-signal check stayed within 0.25% in fc and 2.4 degrees in margin. The compliance above VCM at tt fell from 0.582 to 0.577 V. The bench took 9.30 and 8.37 CPU-minutes at tt and 7.81 and 7.25 at ff_cold, before and after.

### Detector deck

The detector deck runs at the default truncation tolerance. A 1 mV PWL source on a node of its own has a corner every 10 ps from 0.4 ns before to 1 ns after the reference edge at the pins in cycles 1 to 3, where the delays are read, which holds the step there as in the detector's block testbench. The ramp cycles only need each cycle's lockwin decision and run on the coarser step. We ran the deck alone with the tt header and cells of a model bench run and, for ss_hot, the ss_hot header of the last CI run. CPU time is in seconds and the delays in ps.

| Deck | Corner | CPU | Reset delay | Threshold, lag and lead | Reference to UP | Buffer delay |
|---|---|---|---|---|---|---|
| trtol = 1 in every cycle | tt | 56.1 | 398.5 | 454.4, 396.1 | 218.5 | 229.7 |
| default trtol, no grid | tt | 28.7 | 403.1 | 451.5, 396.7 | 221.8 | 231.9 |
| default trtol, grid in every cycle, 100 ps limit | tt | 154.6 | 397.9 | 454.2, 420.8 | 217.9 | 229.6 |
| default trtol, grid in cycles 1 to 3 (used) | tt | 36.5 | 398.8 | 451.5, 396.7 | 217.9 | 229.7 |
| trtol = 1 in every cycle | ss_hot | 42.7 | 508.6 | 545.8, 480.1 | 284.3 | 288.6 |
| default trtol, no grid | ss_hot | 22.9 | 514.1 | 543.1, 482.2 | 285.2 | 291.5 |
| default trtol, grid in cycles 1 to 3 (used) | ss_hot | 37.5 | 508.5 | 543.1, 482.2 | 283.3 | 288.5 |

With the grid the delays agree within 1 ps with the deck that holds 10 ps in every cycle. The thresholds move by at most 3 ps against trtol = 1, since the errors of the ramp cycles are read from coarser steps, and every side turns wide in the same cycle as before. Every grid corner is a breakpoint, and the simulator takes two to four time points between corners, so the grid costs about 8 s at tt over the deck without it. In the model bench the deck took 33.6 s at tt against 56.1 s at trtol = 1. At ff_cold it read the reset delay 0.3 ps shorter, the lag and lead thresholds 0.5 ps lower and 1.9 ps higher, reference to UP 0.5 ps shorter and the buffer delay 0.3 ps shorter than at trtol = 1. The bench rows did not move, except jitter_ps, from 0.4954 to 0.4955 ps at tt and from 0.4005 to 0.4004 ps at ff_cold.

## Planted fault

tests/faults/filter_r1_half_length.patch draws R1 in blocks/loop_filter.spice at half its length, a slip in the drawn length of one resistor. The block measurement reads R1 from the device line at the corner, so the model follows it. The fault is aimed at the bandwidth_low row, and phase_margin fails with it.

In a copy of the project with the patch applied, at tt (source: model), bw_min_mhz was 1.1405 and pm_min_deg 51.88 against 1.9419 and 61.92 without it, and signoff reported bandwidth_low and phase_margin missed. The run took 7.7 CPU-minutes. An earlier run of the fault, before the detector deck's grid, read 1.140 and 51.88, ran through with the small-signal check still agreeing (gaps under 0.05% and 1.3 degrees), and the logic chose the same bands and trim codes as without the fault.

## Design failures

- **Phase error read at the wrong node.** The first cold starts read the phase error between ref_clk and tap32, which the model offsets by the reference buffer's delay (228 ps), so the error never settled within 50 ps. The readings now take the detector's own view, DN's rise less UP's, since both flip-flops share one clock delay.
- **Step response timed from the nominal step.** The first small-signal check timed the samples from the nominal step time, 6 ns before the first moved reference edge, which added 6 ns of delay. In a trial at tt (band 9, trim code 4, 125 MHz, a single 50 ps step) the model read 1.977 MHz and 61.7 degrees against 2.110 MHz and 61.2 degrees from the loop gain. Timed from the moved edge it read 2.108 MHz and 63.4 degrees.
- **Fit and oscillator model out of step.** A run at tt gave the model's fc 27% above the loop gain's at every lock point. Its parameters came from model/fit.py as it was before a warped control coordinate was added to the fit and to the oscillator model, while the compiled oscillator model was already the new one, so the two most likely read Kvco differently. With parameters from the new fit the gap was under 0.3%. The small-signal check is what caught it.
- **Trim table code too high in band 9.** At tt and 125 MHz the logic chose trim code 5 in band 9, and fc came to 2.534 MHz against the 2.5 MHz of bandwidth_high. Measured on the transistors at tt, Kvco in band 9 at the lock point (0.78 V) was 167 MHz/V, where the fitted model gave 172 MHz/V (3% high) and the trim table's curve 156 MHz/V (7% low). The code that brings 167 MHz/V to the nominal loop gain is 2.9, so code 5 raised the loop gain 23% above that. The table's generator had two faults. Its cubic through three to five points per band, with band 8's shape, read the slope low at the varactor's peak, and each band's entry was the mean of the ideal codes of the corners that use the band, which the flatter curves of ff_cold pulled up for band 9. The generator (model/trim_table.py) now reads Kvco from a monotone cubic through band 8's points, measured every 0.1 V around VCM, moves it to every band through 1/f² as the block measurement does, and takes the code midway between the corners' highest and lowest ideal codes, which keeps the worst corner nearest. rtl/trim_table.sv was generated again from the block measurements (schematic) at tt, ss_hot and ff_cold. Against those curves the table is within -0.5 to +0.8 codes of the ideal for every band that tt and ss_hot use at count errors of -4, 0 and +4, and within -1.7 to +0.4 codes at ff_cold, whose lowest entries come from the bands it shares with tt. The model bench's 125 MHz start at tt then ended in band 8 with code 6 (the oscillator had moved in the meantime) and gave fc = 2.104 MHz. The logic bench's cold starts with the tt parameters chose codes 6, 3 and 2 at 121.9, 125 and 128.1 MHz, with the pump current times Kvco 1.049, 1.018 and 0.991 of nominal, and passed.
- **Fitted curve off at the lock point.** The fitted curve (a quartic in the warped coordinate, the form model/vco.va computes) reads Kvco up to 8% away from the measured points at a lock point, even through the 11 points of band 8, because a quartic cannot follow the varactor's bend closely. The fit was left as it is, and the rows take Kvco from the measured points (from_loop). The small-signal check keeps the fitted curve's Kvco, since the model runs on it.
- **Band 0 case outside the reference range.** The band 0 case first lowered the reference to 108.6 to 119.3 MHz to put the target in band 0, so it could not enter lock_time_us. It now scales the model's curves instead and runs at 121.9 MHz.
- **Detector deck without a grid.** At the default truncation tolerance without the grid the delays came out 1 to 5 ps long (reset delay 403.1 against 398.5 ps at tt). With a 10 ps grid in every cycle the lead side's decision came one cycle later (420.8 against 396.1 ps), which shows that the decision in the cycle nearest the threshold follows the time step, and the deck took 154.6 s. The grid now covers cycles 1 to 3 only (see Detector deck).

### Tried and dropped

- **Short start for the tuning.** The oscillator deck's short start (an 8 mA kick, vctrl held through 50 ohm, a 3.5 ns run read from 2.0 ns) was tried for the 26 tuning points. In the full bench at tt the 125 MHz start chose band 9 and trim code 3 instead of band 8 and code 6, bw_min_mhz moved from 1.9419 to 1.8672, bw_max_mhz from 2.1040 to 2.1876 and jitter_ps from 0.4954 to 0.5903 (19%). Without R4 the points near VCM read 460 to 610 ppm lower, because the start no longer holds vctrl about 10 mV high, and Kvco from the parabola through band 8's points moved by -5.0%, -1.6%, +2.5% and +5.1% at 0.8, 0.9, 1.0 and 1.1 V. It would have saved only about 13% of the tuning (58.2 against 66.9 CPU-s for nine band 8 points).
- **Tuning points stopped at 3.5 ns.** Stopping each tuning point at 3.5 ns instead of 4 ns moved the bandwidth rows of the last CI run by up to 1.6% (ff_cold), because Kvco is read from a parabola through three points 0.1 V apart, which magnifies a small error of each point.
- **Bands in one transient.** Measuring the bands at VCM in one transient, with the band code stepped every 1.5 or 2.5 ns, read the frequencies up to 8% off against separate runs, since the bank's nodes settle through their bias resistors for tens of nanoseconds after a switch.
- **Step limit on the tuning.** A 10 ps step limit read every frequency 0.33% to 0.42% low, which moves the lock points by about 0.1 V, for 30% less CPU time. A 10 ps limit outside the read window with a 5 ps grid over it took 122 s against 67 s for nine points, because every grid corner adds time points.
- **alter for the tuning.** Setting vctrl and the band code with `alter` instead of `alterparam` and `reset` gave the same frequencies and took 80 s against 58 s.
