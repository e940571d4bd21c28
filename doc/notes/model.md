# Behavioural model of the analog top

The chip team receives the model as model/package/. Each corner has one library (swavelo_model_tt.lib, swavelo_model_ss_hot.lib and swavelo_model_ff_cold.lib) with two subcircuits: swavelo_model, which has exactly the ports of blocks/swavelo_analog.spice, and swavelo_logic_cosim, the logic of rtl/ run by d_cosim in Icarus. Three example decks take the macro from reset to lock at tt, one for each reference. The package's README gives the compile steps, the settings that a deck needs and the meaning of every parameter. model/package.py writes the package from model/params/CORNER.json, and tests/test_model_package.py fails when the committed files differ from its output. A 45 µs cold start with the real logic takes under a minute of CPU, and `make model_example` runs the three decks as the package describes them, with no Python.

swavelo_model has four parts:

- model/vco.va integrates the oscillator phase from the tuning curve measured at the corner and forms tap32, tap64 and clk_out from it.
- model/filter.va holds both pumps, the op-amp and the passives of the dual-path filter.
- XSPICE elements inside the subcircuit form the reference buffer, the release retiming, the phase detector and the lock window.
- model/reference.va is the testbench's reference generator, which drives ref_in through 50 ohm.

model/macro.py builds the subcircuit from a parameter file, builds whole decks around it (cold start with the logic, or a preset run without it), and runs them with the ngspice runner of model/simulator.py. model/fit.py turns a block measurement into a parameter file, and model/loopgain.py and model/noise.py hold the loop gain and the noise budget's arithmetic. None of them imports from benches/.

## Present results

The model bench (benches/model.py) measures the blocks at the corner, fits the model, runs cold starts from reset at 121.9, 125 and 128.1 MHz and a band 0 case with the real logic, and forms its rows from the loop gain at each lock point, the lock times and the noise budget. Every figure below comes from the model fitted to schematic block runs.

In the CI run of commit 2ce98eb the three corners gave a crossover from 1.823 MHz (ss_hot) to 2.175 MHz (tt). ss_hot had the lowest phase margin (60.86 degrees), the longest lock time (41.72 µs) and the highest jitter (0.8054 ps). We ran the bench once more at tt and at the two crossings of the design review (R4-9), with `signoff sim signoff/swavelo.toml model --corner CORNER --out build/RUN` and the crossings' `--at` settings:

| Corner | Run | bandwidth_low (MHz) | bandwidth_high (MHz) | phase_margin (deg) | lock_time (µs) | jitter (ps) | CPU (min) |
|---|---|---|---|---|---|---|---|
| tt | modelbench_final_tt | 2.0166 | 2.1754 | 61.83 | 41.526 | 0.5712 | 6.91 |
| ss, −40 °C, 1.71 V | modelbench_ss_cold2 | 1.7879 | 2.0358 | 61.91 | 41.781 | 0.6521 | 8.75 |
| ff, 125 °C, 1.71 V | modelbench_ff_hot2 | 2.0783 | 2.2387 | 61.69 | 41.526 | 0.5489 | 9.59 |
| Limit (specification) | | at least 1.5 | at most 2.5 | at least 55 | at most 45 | at most 1.5 | |

The jitter is an estimate from simulated device noise (noise note). The CPU times were taken on an Intel Xeon Processor at 2.00 GHz shared with other benches. The tt run printed every figure of a run of the tree before the block measurements moved to benches/ (modelbench_before, 8.94 CPU-minutes), and its measured.json was the same file, so the move changed no result. The CPU times differ with the machine's load. The corners note gives the crossings' bands and trim codes, and the two deck failures that had kept the bench from giving any figure there.

The package's three example decks, compiled and run as `make model_example` does but two at a time (build/model_example), locked from reset at 36.949, 36.088 and 35.168 µs with references of 121.9, 125 and 128.1 MHz, in 110 CPU-seconds together. The modes check of model/modes.py at tt passed every check in 137 CPU-seconds (build/modes/tt, run with two workers in place of three).

## Block measurements

The block figures that the model is fitted to are measured in benches/, not in model/. benches/block_figures.py (`measure_blocks`) runs small kit-level decks at the corner of the header it is given: the oscillator's tuning points, the pump currents and compliance, the op-amp, the filter parts and node capacitances, the detector and reference buffer, and the divider delay. benches/noise_sources.py runs the device noise and impulse sensitivity decks of the noise budget and hands their sweeps to model/noise.py. The model, agree, loop_gain and pushing benches call them, and `make params` runs benches/block_figures.py through signoff at each corner and copies its params.json to model/params/CORNER.json.

## Oscillator and divider

Each band b has a polynomial tuning curve in a warped control coordinate. With x = (vctrl − v_mid) / v_half, where v_mid and v_half are the centre and half-width of the measured points,

    z = tanh(w·x) / tanh(w),    f_b = c_b0 + c_b1·z + c_b2·z² + c_b3·z³ + c_b4·z⁴        for |x| ≤ 1

Outside the measured range the curve continues along its end slope, so f and Kvco stay continuous. The warp w flattens the ends, where the varactor saturates. A band with five measured points gets the quartic through them, and one with more a least-squares quartic. A band with only three points (the vco bench measures 0.3 V, VCM and 1.5 V) takes the shape of the best-measured band, scaled and tilted through its own three points, because a parabola through three points reads Kvco at VCM about 30% low on this varactor. The fit tries warps from 0.05 to 2.5 and keeps the one whose least slope over all bands and the measured range is largest, and it refuses a set of curves in which any band does not rise.

The band code enters through smooth bits s_k = ½(1 + tanh((V(band_k) − vdd/2) / 0.01·vdd)), and f is the sum of the sixteen curves weighted by the products of s_k and 1 − s_k. With CMOS levels on the band inputs exactly one weight is 1.

The divider phase is a count in tank cycles, held at zero while the retimed div_rst (r) is high:

    dc/dt = f·(1 − pd)·(1 − r) − r·c / 1 ps

With u = c − f·d32, where d32 is the measured chain delay, tap32 is

    tap32 = vdd·[r + (1 − r)·½(1 + tanh(k32·g(u)))],   g(u) = 1 for u < 8, sin(2πu/32) otherwise

so every tap is high in reset, tap32 falls at count 16 and first rises 32 tank cycles plus d32 after div_rst falls, as the TSPC chain does. The gain k32 = 2.197·32 / (2π·f·30 ps) gives a 30 ps edge from 10% to 90%. tap64 is the same with 64 in place of 32 and its own delay d64. The SCL stage runs through div_rst in the transistor divider, so the first TSPC stage toggles on the prescaler's next rising edge after the release, up to one 2 GHz period later. The parameter prescaler_phase (0 to 1, default 0) takes that fraction of a prescaler period, two tank cycles, off u for both taps, so the first tap32 rise and every later edge come that much later. The model bench's cold starts take prescaler_phase = 1, the largest release error (model analysis note, release-phase sweep). The transistor divider's first tap32 rise comes 33 to 38 tank cycles after release, as the Divider note says in section tspc_div2. pd stops the count.

clk_out at 4, 2 or 1 GHz would need about 25 time points per output cycle and is given only when macro_deck is called with clk_out=True (the model parameter clk_mode). Otherwise clk_out carries the reference when sel is 3 (bypass) and stays low on the other taps. out_en and pd gate it in both cases.

## Pumps, op-amp and filter

UP and DN arrive as 0 to vdd ramps of 10 ps from dac_bridge. Each passes through a first-order lag of 20 ps, and su, sd are the lagged levels over vdd. The lag keeps the area of every pulse, and its truncation error makes the simulator resolve each pump edge. The pump currents at the trim code come from the measured table (eight codes, weighted by smooth trim bits as for the band). The compliance is a soft clip, 0.99 of the current at the measured limit and 0.5 at 2.3 widths beyond it:

    q(m) = ½(1 + tanh(m / 50 mV + 2.298))
    I(main → vss) = I_main·[su·q(v_main − vcm + c_low) − sd·q(vcm + c_high − v_main)]
    I(aux → vss)  = I_aux·[sd·q(v_aux − vcm + c_low) − su·q(vcm + c_high − v_aux)]

so UP sinks from the integrator's inverting input and sources into R1 ‖ C1, as the sign chain of the plan requires. VCM is the measured VCM as a fraction of vdd.

The op-amp has one pole at GBW / A0:

    τ·dA/dt = vcm + A0·g_in·(v_aux − v_main) − A,    τ = A0 / (2π·GBW)

where g_in falls from 1 to 0 outside the measured input range, and A is clamped softly at the measured output swing so that it does not wind up beyond the rails. A drives the output node through 50 ohm. C2 joins the output to main, with the hold switch (its on-resistance at VCM at the corner from the Loop filter note, 1 Tohm off) across it. R1 returns aux to VCM, C1 and the measured node capacitance sit on aux, R4 and C4 form the last pole on vctrl, and main and vctrl carry their measured node capacitances.

## Detector and release

| Element | Model | Delay |
|---|---|---|
| Reference buffer | adc_bridge at vdd/2, then d_buffer | measured refbuf delay, both edges |
| ref_clk | ref_in through 1 ohm, never stopped by pd | none |
| Release retiming | d_dff on div_rst clocked by the rising reference, d_dff on (hold or retimed div_rst) clocked by the falling one, each followed by the buffer delay | 10 ps plus the buffer delay |
| Phase detector | two d_dff with data high, cleared by (UP and DN) or retimed hold | ref to UP as measured, UP width at zero error equal to the measured reset delay |
| Lock window | XOR of UP and DN against a copy delayed by the measured threshold, flag set by the overlap and shifted on the falling reference edge through two flip-flops, lockwin = OR of both | threshold on the rising edge only |
| Pump inputs | dac_bridge, then the 20 ps lag in the filter | 10 ps edges |

Every XSPICE delay is set, and the flip-flops of the release start in reset (hold and div_rst high) in a cold start and released in a preset run. The retimed hold stays high until the retimed div_rst has fallen, so the detector's first comparison is the reference edge after release against the first feedback edge.

ref_clk is taken from ref_in without the buffer delay, because a bridge on it added four breakpoints and about 25 time points to every reference cycle. The logic therefore runs one buffer delay (about 0.23 ns) earlier than on the transistor top. Its outputs change within about 0.1 ns of the reference edge, before the buffered edge, so the release flops sample on the unbuffered reference and pass the result on after the buffer delay. A logic output then reaches the detector on the same reference edge as in the transistor top, where the clock insertion delay keeps it behind the buffered edge.

## Edge timing and time steps

adc_bridge takes a crossing at the first time point past it, so an edge falls up to one time step late. Both the oscillator and the reference generator therefore predict the time to their next mid-edge crossing from the phase and its rate and limit the step with $bound_step so that a time point lands 0.2 ps past it. The guard is only called within 1.2 of the simulator's largest step of an edge, because each call to $bound_step costs ngspice about as much as the rest of the model.

tests/test_model_edges.py runs the model in hold at VCM in band 9 (constant frequency), releases the divider at the first reference edge and reads the detector's feedback and reference inputs with eprint. Each tap32 edge is compared with the analytic crossing of the count, and the test fails above 2 ps. We ran the same deck with the guard and, for comparison, with the guard disabled by the landing parameter:

| Run (tt parameters, 1 ns largest step) | Rising edges | Falling edges | Worst edge error |
|---|---|---|---|
| Guard on | 24 | 25 | 0.19 ps |
| Guard off | 24 | 25 | 997 ps |

The reference edges reach the detector within 0.2 ps of their analytic times in the same test. A straight line between saved time points misplaces a guarded edge by 1 to 3 ps, because the point before it is far away, so model results are read with landed_edges (the first time point past the crossing), which is the edge the detector used.

The decks set `xtrtol=7`, because XSPICE otherwise cuts the truncation tolerance to 1. The detector's edges do not depend on it, and the small-signal response was the same with both settings.

## Runs

macro_deck documents its arguments. In short, a cold start gets the reference (frequency, first edge, a phase step at a time, sinusoidal phase modulation, stop), register writes placed on a falling reference edge and held for two reference periods (one cfg_clk edge), rst_n low until 10 ns, and the logic from model/cosim.py. A preset run holds hold, div_rst and pd low, fixes band, trim and sel by sources and starts from given vctrl, integrator, aux voltages and first feedback edge, with the op-amp state made consistent with them.

These figures come from the model with the parameter files model/params/tt.json, ss_hot.json and ff_cold.json, which model/fit.py generated from measure_blocks runs of the schematic blocks at each corner. The command is `python3 model/macro.py cold --params model/params/CORNER.json --reference F --dir build/h5a/final_CORNER_F`, and the CPU time is that of the ngspice run, on a machine with a load average of 12 to 14 on 8 cores, so the same deck took from 31 to 53 s in repeated runs. The release is the fall of hold at the detector, and the lock time counts from t = 0 (rst_n rises at 10 ns).

| Corner | Reference (MHz) | Band | Trim | Release (µs) | First pulse after release (ns) | First UP, DN width (ps) | Lock (µs) | Time points | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 121.9 | 6 | 5 | 36.331 | 4.26 | 1079, 255 | 36.98 | 256,938 | 45.5 |
| tt | 125.0 | 9 | 5 | 35.438 | 4.15 | 1013, 255 | 36.02 | 272,418 | 38.8 |
| tt | 128.1 | 11 | 3 | 34.581 | 4.06 | 1025, 255 | 35.15 | 284,386 | 52.8 |
| ss_hot | 125.0 | 12 | 2 | 35.454 | 4.22 | 1383, 334 | 36.05 | 276,282 | 47.0 |
| ff_cold | 125.0 | 5 | 5 | 35.438 | 4.11 | 956, 205 | 36.07 | 273,908 | 52.0 |

In every run the first comparison has the reference leading by about the chain delay (0.75 to 1.05 ns, the measured chain delay being 0.72 ns at ff_cold, 0.78 ns at tt and 1.06 ns at ss_hot), as the release retiming intends, and cal_fail never rose. A cold start has about 4,000 time points per microsecond during the search and 13,000 to 17,000 per microsecond while the loop acquires and holds lock, where every detector pulse is resolved.

small_signal presets the model in lock, steps the reference by +100 ps and −100 ps in two runs of 4.3 µs and takes half the difference of the feedback edge times as the unit step response, which removes the preset's own settling (about 2 ps). The closed-loop transfer function is the transform of its differences. At 125 MHz and trim code 4 (`python3 model/macro.py small_signal --params model/params/CORNER.json`) it gives the figures below, beside those of the transfer function of model/loopgain.py with the same parameters and the model's Kvco at its lock point. The model's −3 dB frequency is 4 to 6% below the transfer function's at every corner. With earlier tt parameters (from the vco bench and the block notes), steps of 25 ps, 100 ps and 200 ps gave the same −3 dB frequency within 0.01 MHz. The two runs take about 7 s of CPU, and tests/test_model_loop.py holds the model within 10% of the transfer function.

| Corner | Band | vctrl (V) | Kvco (MHz/V) | Model −3 dB (MHz) | Model peaking (dB) | Transfer function −3 dB (MHz) | Transfer function peaking (dB) |
|---|---|---|---|---|---|---|---|
| tt | 9 | 0.798 | 172.2 | 3.73 | 1.03 | 3.98 | 1.08 |
| ss_hot | 12 | 0.795 | 192.5 | 4.31 | 0.84 | 4.51 | 0.90 |
| ff_cold | 5 | 1.040 | 112.7 | 2.39 | 1.63 | 2.49 | 1.68 |

Two cuts to the model bench's CPU time left every figure in place at tt and ss_hot (build/lead/model_tt and build/s4m/base_ss_hot against build/s4m/new_tt and new_ss_hot). cfg_clk stays digital in a cold start unless the run saves it, because it feeds no analog part and its bridge ramp on every rising reference edge cost about a tenth of the time points (11 to 12% fewer accepted points in all four cold starts, with the same lock time, band, trim and first pulse). The op-amp deck starts each operating point with source stepping, which took under a third of the Newton iterations of gmin stepping (9,213 against 31,972) and moved the gain by 0.002 dB. Where source stepping falls back on a transient operating point, the deck runs again with gmin stepping (corners note). The pump deck stays on gmin stepping, where source stepping took twice as long.

## Loop gain at the lock point

The loop_gain bench (benches/loop_gain.py) gives the model's crossover and phase margin at the 125 MHz lock point without the model's transient runs, so that the circuit fault of the model can be caught by a bench of about 1.5 CPU-minutes a corner. Its rows (bandwidth_lock_point, bandwidth_lock_point_high and phase_margin_lock_point) are project rows beside the locked ones, which read the model bench over the whole reference range.

The bench runs the logic's band search on transistor tuning points. Every trial is one oscillator run at VCM, and its count is the tank frequency over 64 times the reference, taken over 1,024 reference cycles and rounded, as rtl/band_search.sv takes it. The trim code comes from rtl/trim_table.sv for the chosen band and count error. Beside the search, measure_blocks runs the shape band's other tuning points, the op-amp and the filter parts, and then the pump at the one trim code. build_tuning, loopgain.lock_point, from_loop and crossover then give the figures exactly as the model bench forms its rows. The model fit is not needed, because those rows read the measured curves and not the fitted ones.

The counter in the logic sees the floor or the ceiling of the exact count, depending on the phase of tap64 at the window's start, so a cold start can end one count away from the bench. At ff_cold the exact error of band 5 is −2.29 counts, and a count of −3 would load code 7 in place of 6.

Runs of `signoff sim signoff/swavelo.toml loop_gain --corner CORNER --out build/fault/lg_CORNER` (schematic blocks), and of the same bench on a copy of the tree with tests/faults/filter_r1_half_length.patch applied (build/fault/r1_CORNER), gave:

| Corner | Band | Count error (exact) | Trim | vctrl (V) | Kvco (MHz/V) | R1 (kohm) | Crossover (MHz) | Margin (deg) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9 | 2 (1.64) | 3 | 0.824 | 167.6 | 21.49 | 1.986 | 62.44 | 1.74 |
| ss_hot | 12 | 1 (0.84) | 2 | 0.818 | 184.0 | 25.67 | 1.874 | 60.68 | 1.41 |
| ff_cold | 5 | −2 (−2.29) | 6 | 1.092 | 114.5 | 18.01 | 1.960 | 62.87 | 2.28 |
| tt, R1 halved | 9 | 2 | 3 | 0.824 | 167.6 | 10.94 | 1.162 | 52.15 | 1.52 |
| ss_hot, R1 halved | 12 | 1 | 2 | 0.818 | 184.0 | 13.05 | 1.063 | 55.56 | 1.46 |
| ff_cold, R1 halved | 5 | −2 | 6 | 1.092 | 114.5 | 9.17 | 1.216 | 46.83 | 1.80 |

The model bench ended its 125 MHz cold start in band 9 with trim code 3 at tt (build/fault/model_tt) and in band 5 with code 6 at ff_cold (build/fault/model_ff_cold), and gave the same Kvco, crossover and margin for that reference as the bench at both corners. It took 5.8 and 7.9 CPU-minutes there. The halved R1 takes the crossover below 1.5 MHz at every corner, so fault_circuit_model reads bandwidth_lock_point. The CPU times were taken with two other benches running on the machine, at a load of 5 to 7. These runs predate the settled tuning points and the resized bank (oscillator note).

In the CI run of commit feeba12, with settled tuning points and the resized bank, the two benches no longer end the 125 MHz search alike at every corner:

| Corner | loop_gain: band, count error, trim, crossover (MHz), margin (deg) | model bench at 125 MHz: band, trim, crossover (MHz), margin (deg) |
|---|---|---|
| tt | 9, +2, 4, 2.175, 61.81 | 8, 6, 2.122, 62.07 |
| ss_hot | 12, −1, 2, 1.821, 61.23 | 12, 3, 1.993, 59.96 |
| ff_cold | 5, +1, 5, 2.128, 62.94 | 5, 5, 2.129, 62.94 |

At tt bands 8 and 9 lie 2.8 and 2.2 counts from the target at VCM (bench tuning), so a count one lower in band 9 or one higher in band 8 turns the choice, and at ss_hot the trim code follows the count error, which differs by one. The counter's floor or ceiling explains one count, but why the model's search lands on the other side each time has not been looked into. Both choices meet the bandwidth and margin rows. The loop_gain bench took 5.72, 4.89 and 6.15 CPU-minutes there, about three times its earlier cost, because each search step now calibrates the varactor gates (CI note).

The search now calibrates the gates once, on band 8 at VCM in its first trial, and every later trial reuses that calibration, as the model bench's tuning does for the bands it runs at VCM (oscillator note, settled points). At tt this left the search, band, count error, trim and every printed figure in place, moved band 9's tuning by 1 kHz and bw3db_mhz from 3.7340 to 3.7339, and took the bench from 5.25 to 3.40 CPU-minutes (runs build/cpu_lg_before and build/cpu_lg_after, CI note).

## What the model leaves out

- Device noise in the transient, and supply and substrate coupling.
- Pump mismatch and the skew between the detector's true and complement outputs, so the model has no static phase error (the pump bench reads 25.7 ps at tt on transistors).
- The op-amp's slew rate and second pole, and the varactor's second harmonic on vctrl.
- The difference between the reference buffer's rising and falling delays, and the charge injection of the hold switch.
- The tap64 delay is not measured and is taken as 1.25 times the tap32 delay (one TSPC stage more than four).
- The reference buffer's delay on ref_clk, so the logic runs a buffer delay early (see Detector and release).

## Design failures

- The first tuning fit was a least-squares cubic in x. At ss_hot the measured curves flatten at both ends, and the cubic of every band fell by 6 to 11 MHz/V near one end, which the fit refused. A quartic through the five points fell further. In the warped coordinate the quartic through the points keeps a slope of at least 11 MHz/V in every band at every corner (21 MHz/V at tt, 26 MHz/V at ss_hot).

- At the first Newton iteration every node is at zero, so vdd/2 was zero and the smooth bit functions divided by zero, which gave NaN on every output. The supply used inside both Verilog-A modules is now at least 0.1 V.
- The phase nodes had only a 1e-18 S leak in the operating point, which the solver took as singular. The leak is now 1 per second (in units of the node's capacitance) in the operating point and 1e-6 per second in the transient.
- With hold low, main had no DC path (C2 and the node capacitance only) and the operating point was singular. The hold switch now has a 1 Tohm off-resistance.
- When div_rst rose, the count fell from about 1.4e5 cycles to zero in a few picoseconds and swept both taps through every cycle on the way. The logic's watchdog saw the burst on tap64 as a lost reference, raised cal_fail and restarted the search right after release. div_rst now forces both taps high.
- The first reference was a PWL source with a point on each mid-edge crossing. For a 45 µs cold start it had 34,000 points, every time point searched it, and its corners added breakpoints, so the cold start took 72 s of CPU. The reference generator in Verilog-A with its own edge guard brought it to 46 s.
- $bound_step called at every evaluation doubled the model's load time in ngspice, so it is now called only near an edge.
- ref_clk through a dac_bridge cost four breakpoints per reference cycle, each followed by a run of short steps. ref_clk is now ref_in itself and the release flops sample the unbuffered reference (see above), which halved the time points of a preset run in lock.
- The first register writes were held for four reference periods, so two cfg_clk edges took each write. A unit test found it, and a write now lasts two periods.
- A single reference step gave a closed-loop bandwidth that moved with the step size, because the preset's own settling of about 2 ps leaked into the step response. small_signal now takes half the difference of a positive and a negative step.
- Even then the bandwidth moved from 3.62 MHz at a 200 ps step to 4.64 MHz at 25 ps, and the error in lock wandered by about 1 ps from cycle to cycle. The pump currents followed the bridges' 10 ps ramps directly, and the simulator often stepped over a whole ramp, so the charge of each pulse depended on where the time points fell (up to several ps of pulse width). The 20 ps lag on UP and DN made the response linear (3.43 to 3.44 MHz from 25 ps to 200 ps steps) and the lock error smooth. It tripled the time points in lock, and `set xtrtol=7` (XSPICE otherwise cuts trtol to 1) took back a third of them with the same response.
