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

from_loop takes Kvco at the lock point as the slope, at the control voltage where the band reaches N f_ref, of a parabola through the three nearest points of the measured tuning curve. The bench passes the fitted model's slope in its place, so the figures and the model run use the same curve. The pump currents are the measured ones at the trim code, and the op-amp gain and GBW, R1, C1, C2, R4 and C4 are the ones measured at the corner.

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

benches/model.py is the command bench "model". At each corner it measures the blocks through the corner's header and netlist (model/blocks.py), fits the behavioural model (model/fit.py), and runs cold starts of the model with the real logic in Icarus from reset at 121.9, 125 and 128.1 MHz. The logic chooses the band and the trim code. The bench reads both at the loop release and builds the Loop there, with Kvco from the fitted curve at the control voltage where that band runs at 32 times the reference, and the pump currents measured at that trim code.

| Figure | Meaning |
|---|---|
| bw_min_mhz, bw_max_mhz | least and greatest unity-gain frequency over the three references |
| pm_min_deg | least phase margin over the three references |
| bw3db_max_mhz | greatest closed-loop -3 dB frequency over the three references |
| lock_time_us | rst_n rising to the later of lock rising (for good) and the last reference edge with more than 50 ps of phase error, worst over the references in the reference range |
| jitter_ps | the noise budget (model/noise.py) with the Loop at 125 MHz |
| filter_area_ratio, filter_area_ratio_same_current | model/area.py with B read from the measured pump currents |

For each reference the bench also prints the band, the trim code, the control voltage, Kvco, fc, the phase margin, the closed-loop -3 dB frequency, the lock time and the first detector comparison after the loop release (its length, and whether UP led), under names that begin with the reference (ref_121_9 and so on).

The band 0 case is a cold start whose reference puts the target on band 0 at VCM on the fitted curve, so that the search ends in band 0 and counts it once more. It is named band0 and its reference is printed as band0_ref_mhz. When the 121.9 MHz start already ended in band 0, that start is the band 0 case and no further run is made. The band 0 reference lies below the reference range when band 0 runs below 3.9 GHz at VCM. The case is then printed with its own figures but does not enter lock_time_us, because the row covers the reference range. A cold start is stretched by 125 MHz over its reference, since the search windows are counted in reference cycles.

The bench checks fc and the phase margin against a small-signal run of the model itself at each lock point. The model is preset in lock in the same band and trim code, and the reference is stepped by +100 ps in one run and by -100 ps in another (model/macro.py), half their difference being the step response. The bench takes this sampled step response, times each sample from the first moved reference edge, and transforms its differences into the closed-loop response H. The open loop is H / (1 - H), and its unity-gain frequency and margin are read as above (measure/coldstart.py). The bench fails when fc differs by more than 5% or the margin by more than 4 degrees, and prints the gaps as fc_gap_pct and pm_gap_deg for each reference.

The margin allows for the detector's sampling. The loop gain counts it as a delay of half a reference period (3.0 degrees at 2.1 MHz), while the sampled response of the model shows less. In a trial at tt with the provisional parameters of model/fit.py (run build/h5b/try_small, band 9, trim code 4, 125 MHz, a single 50 ps step), the loop gain gave 2.110 MHz and 61.2 degrees and the model's step response 2.108 MHz and 63.4 degrees. Timing the samples from the nominal step time, 6 ns before the first moved edge, added that delay to the response and gave 1.977 MHz and 61.7 degrees, so the bench times them from the edge.

The bench also fails when a cold start does not assert lock for good, when cal_fail is high at the end, when the phase error has not settled within 50 ps by the end of the run, or when the band 0 case ends in another band. These failures are reported after the figures have been printed.

measure/coldstart.py holds the readings of a cold start. tests/test_coldstart.py checks them on written waveforms: a known exponential settling from 0.6 ns against lock asserted before and after the phase has settled, a lock that falls and rises again, the sign of the first detector comparison for both signs of the error, the bit order of the band and trim buses, and failures for a run that never locks, loses lock at the end, raises cal_fail, sees rst_n rise more than once, lacks a signal or ends unsettled. The small-signal reading is checked on a sampled type-2 loop, with and without a delay, and the transform of a step response on a first-order sampled loop, y[k] = 1 - a^k, whose H(z) is known. A response that does not start at its moved edge, or has uneven, too few or NaN samples, fails.

## Release-phase sweep

The sweep runs the model bench at ss_hot with SWAVELO_MODEL_SWEEP=release (make release_sweep). It takes the band that the fitted curve places nearest 4.0 GHz at VCM, and moves the reference so that the target lies 0.7 band step from that band at VCM, on the side where the varactor reaches least within the op-amp's swing. The band is written to BAND_OVR and CTRL selects band override and starts the sequence, so the logic counts that band, trims from its count error and releases the loop 0.7 step off. rst_n is released at eight points spread over one reference period. For each point the sweep prints the band, the trim code, the lock time, the time from the loop release to lock and the first detector comparison.

In the model the divider restarts exactly on div_rst, so the sweep moves the logic's timing (the reset synchronisers and the parity of cfg_clk) against the reference and the oscillator, but not the tank's phase within one oscillator cycle.

We ran the sweep at ss_hot in build/h5b/sweep_ss_hot (source: model). A development wrapper (build/h5b/bench_dev.py) gave it the block measurement of run build/h5b/r2_ss_hot in place of a new one. The fitted curve puts band 12 nearest 4.0 GHz, and the varactor reaches 1.31 band steps below its VCM frequency within the op-amp's swing, less than above, so the reference was 124.1587 MHz. At all eight phases the logic kept band 12 and chose trim code 4, the first comparison after the loop release was a 994 ps UP pulse, and lock rose 0.938 us after the loop release. The lock time from reset fell from 11.728 us to 11.721 us over the eight phases, which is the shift of the reset release itself, so the lock instant did not move and the release order removes the reset's phase as intended. Because the band is overridden, the logic counts only once, and the lock time is shorter than after a full search. The sweep used 9.4 CPU-minutes.

## Results

The figures below come from the model (source: model), with every block measured on the schematic at the corner. They were made by benches/model.py as bench "model" in a development configuration (build/h5b/dev.toml, which includes signoff/swavelo.toml), with `signoff sim build/h5b/dev.toml model --corner CORNER --out build/h5b/final_CORNER`.

| Figure | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| bw_min_mhz | 1.963 | 1.955 | 1.809 | at least 1.5 |
| bw_max_mhz | 2.534 | 2.004 | 2.000 | at most 2.5 |
| pm_min_deg | 59.62 | 59.62 | 62.77 | at least 55 |
| bw3db_max_mhz | 4.597 | 3.636 | 3.185 | stretch |
| lock_time_us | 36.97 | 37.36 | 37.00 | at most 45 |
| jitter_ps | 1.58 | 1.83 | 2.15 | at most 1.5 |
| filter_area_ratio | 0.272 | 0.272 | 0.272 | stretch |
| filter_area_ratio_same_current | 1.206 | 1.206 | 1.206 | stretch |

bandwidth_high fails at tt and jitter fails at every corner. The other rows of the bench are met.

The lock point at each reference:

| Corner | Reference (MHz) | Band | Trim code | Kvco (MHz/V) | fc (MHz) | Margin (deg) | -3 dB (MHz) | Lock time (us) | First comparison (ps, UP) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 121.9 | 6 | 5 | 131.2 | 1.963 | 62.46 | 3.283 | 36.97 | 824 |
| tt | 125.0 | 9 | 5 | 172.2 | 2.534 | 59.62 | 4.597 | 36.38 | 758 |
| tt | 128.1 | 11 | 3 | 184.6 | 2.175 | 61.65 | 3.746 | 35.50 | 770 |
| tt | 114.36 (band 0 case) | 0 | 4 | 122.7 | 1.652 | 63.31 | 2.644 | 44.37 | 793 |
| ss_hot | 121.9 | 10 | 3 | 179.6 | 2.004 | 59.62 | 3.636 | 37.36 | 1062 |
| ss_hot | 125.0 | 12 | 2 | 192.5 | 1.955 | 60.07 | 3.515 | 36.71 | 1049 |
| ss_hot | 128.1 | 14 | 2 | 196.3 | 1.991 | 59.86 | 3.595 | 36.07 | 1023 |
| ss_hot | 108.57 (band 0 case) | 0 | 4 | 124.6 | 1.585 | 62.27 | 2.686 | 46.91 | 1072 |
| ff_cold | 121.9 | 2 | 6 | 117.0 | 2.000 | 62.77 | 3.185 | 37.00 | 766 |
| ff_cold | 125.0 | 5 | 5 | 112.7 | 1.809 | 62.90 | 2.819 | 36.06 | 751 |
| ff_cold | 128.1 | 8 | 4 | 135.0 | 1.920 | 62.96 | 3.021 | 35.28 | 720 |
| ff_cold | 119.31 (band 0 case) | 0 | 4 | 95.0 | 1.390 | 61.79 | 2.099 | 42.55 | 730 |

In every start the first comparison after the loop release was an UP pulse about as long as the divider chain's delay, so the feedback edge came after the reference edge as the release order intends. The small-signal check agreed within 0.20% in fc and 1.8 to 2.8 degrees in margin at every lock point, the margin of the loop gain being the lower.

The band 0 case needs a reference of 114.4 MHz at tt, 108.6 MHz at ss_hot and 119.3 MHz at ff_cold, below the reference range at every corner, so it does not enter lock_time_us. Its lock time includes the extra 512-cycle window and the longer cycles of the slow reference.

| Corner | CPU-minutes in all | Block measurement |
|---|---|---|
| tt | 8.4 | 4.6 |
| ss_hot | 9.4 | 4.3 |
| ff_cold | 12.0 | 7.1 |

CPU time is user and system time from /usr/bin/time around signoff sim, on a machine shared with other runs. Besides the block measurement, the four cold starts take about 3 CPU-minutes, the eight small-signal runs under one and the noise budget about one.

## Planted fault

tests/faults/filter_r1_half_length.patch draws R1 in blocks/loop_filter.spice at half its length, a slip in the drawn length of one resistor. The block measurement reads R1 from the device line at the corner, so the model follows it. In a copy of the project with the patch applied (run build/h5b/fault_tt at tt, source: model), bw_min_mhz was 1.151 and pm_min_deg 51.95, against 1.963 and 59.62 without it (run build/h5b/final_tt), while the bench itself ran through and its small-signal check still agreed (gaps under 0.05% and 1.6 degrees). The fault is aimed at the bandwidth_low row.

## Design failures

- The first cold starts (run build/h5b/try_cold) read the phase error between ref_clk and tap32, which the model offsets by the reference buffer's delay (228 ps), so the error never settled within 50 ps. The readings now take the detector's own view, DN's rise less UP's, since both flip-flops share one clock delay.
- The first small-signal check timed the step response's samples from the nominal step time, 6 ns before the first moved reference edge. That added 6 ns of delay, and the model read 1.977 MHz against 2.110 MHz from the loop gain. The samples are now timed from the moved edge.
- A run at tt (build/h5b/bench_tt_dev) gave the model's fc 27% above the loop gain's at every lock point. Its parameters came from model/fit.py as it was before a warped control coordinate was added to the fit and to the oscillator model, while the oscillator model compiled in the run was already the new one, so the two most likely read Kvco differently. With parameters from the new fit the gap was under 0.3% (build/h5b/check_small). The check is what caught it.
- Kvco at the lock points ranges from 113 to 196 MHz/V over the corners and references, wider than the 137 to 170 MHz/V of the plan, because the lock point moves along the varactor curve and the fitted curves differ by band. The trim brings fc to 1.81 to 2.53 MHz.
- At tt and 125 MHz the logic chose trim code 5 in band 9, where the fitted curve gives Kvco = 172 MHz/V at the lock point, and fc came to 2.534 MHz against the 2.5 MHz of bandwidth_high. An earlier run with the same fitted curve (build/h5b/r2_tt) chose code 4 there and gave 2.277 MHz. The model's band 9 runs at 514.2 counts at VCM, and the trim table gives code 4 for a count error of +2 and code 5 for +3 in band 9, so one count moves the code by a step of 10.4%. The trim table and the curve it was built from belong to the logic and the model fit, and are left to them.
- The jitter estimate of the noise budget is above the 1.5 ps row at every corner (1.58 to 2.15 ps). It is left to the noise budget's owner.
