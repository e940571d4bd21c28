# Corner crossings

The three corners of the specification (tt, ss_hot, ff_cold) tie process, supply, temperature and passives together. We also ran each block's shortest bench once, outside CI, at the crossings that the specification's ranges allow. They are the corners of benches/crossings.toml:

| Crossing | Process | Supply | Temperature | res and cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | −40 °C | high |
| ff_hot_low | ff | 1.71 V | 125 °C | low |
| ff_passives_high | ff | 1.89 V | −40 °C | high |
| ss_passives_low | ss | 1.71 V | 125 °C | low |

Each run was `signoff sim benches/crossings.toml BENCH --corner CROSSING -j 1`, on the schematic, and `make crossings` repeats the whole set. The divider, prescaler and output buffer runs are in their own notes, with the same corners.

## Results

| Block | Bench and figure | ss_cold | ff_hot_low | ff_passives_high | ss_passives_low |
|---|---|---|---|---|---|
| refbuf | refbuf_bench edge_ps | 72.7 | 53.1 | 47.5 | 66.2 |
| refbuf | refbuf_bench delay_ps | 282.9 | 218.7 | 180.7 | 285.5 |
| refbuf | pd_ref_clk_missing | 0 | 0 | 0 | 0 |
| vco_core | vco_core_bench startup_gain | 1.73 | 4.12 | 5.28 | 4.45 |
| vco_core | amplitude_v | 1.31 | 1.21 | 1.25 | 1.30 |
| vco_core | current_ma | 3.61 | 4.28 | 3.78 | 4.35 |
| varactor | varactor_bench c_0v3_ff / c_1v5_ff | 146.3 / 44.9 | 138.2 / 45.6 | 148.6 / 45.4 | 137.0 / 44.2 |
| cap_bank | cap_bank_bench c_bit0_ff | 37.8 | 27.3 | 39.0 | 26.5 |
| cap_bank | q_sw0 | 64.7 | 60.0 | 107.4 | 54.4 |
| coil | coil_bench l_nh, q | 1.257, 10.3 | 1.182, 9.7 | 1.257, 10.3 | 1.182, 9.7 |
| cp | cp_bench up_ua / dn_ua | 23.17 / 23.17 | 24.12 / 24.12 | 23.83 / 23.83 | 24.07 / 24.06 |
| cp | up_spread_pct / dn_spread_pct | 0.08 / 0.10 | 0.15 / 0.20 | 0.13 / 0.16 | 0.16 / 0.14 |
| cp_bias | cp_bias_bench code0_ua / code4_ua / code7_ua | 15.5 / 23.2 / 30.5 | 16.2 / 24.1 / 32.1 | 16.0 / 23.8 / 31.6 | 16.2 / 24.1 / 31.9 |
| cp_bias | replica_offset_mv | 6.7 | 4.0 | 4.4 | 4.4 |
| pfd | pfd_bench complement_skew_ps | no value | 7.75 | 3.77 | 2.86 |
| pfd | lockwin_lead / lag / quiet | no value | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| opamp | opamp_bench gain_db / gbw_mhz | 84.3 / 107.6 | 78.7 / 111.9 | 85.7 / 127.2 | 79.2 / 111.6 |
| opamp | phase_margin_deg | 94.7 | 81.6 | 99.4 | 80.2 |
| opamp | swing_low_v / swing_high_v | 0.153 / 1.578 | 0.256 / 1.481 | 0.146 / 1.771 | 0.253 / 1.478 |
| loop_filter | loop_filter_bench zero_khz | 268.2 | 406.4 | 264.4 | 415.4 |
| loop_filter | r1_kohm / c2_pf | 24.44 / 4.73 | 20.54 / 3.71 | 24.80 / 4.73 | 20.09 / 3.71 |
| loop_filter | hold_offset_mv | 0.004 | 0.046 | 0.013 | 0.019 |

The oscillator leaves ran before the tail filter was added to vco_core (the start-up gain comes from an AC run of the core and tank and does not see the filter). The pump and detector runs have the larger pump devices and the detector with the DN offset.

## Tuning at the crossings

The vco bench was run at ss_cold and ff_hot_low with `signoff sim benches/crossings.toml vco --corner CROSSING` on the schematic, first as it was (early points, runs build/r41/vco_CROSSING_before), then with settled points on the same design (build/r41/vco_CROSSING_settled), and then with the resized bank and varactor bias (build/r41/a2_CROSSING). The oscillator note describes the settled points and the resizing.

| vco bench, schematic | ss_cold, early | ss_cold, settled | ss_cold, resized | ff_hot_low, early | ff_hot_low, settled | ff_hot_low, resized | Limit |
|---|---|---|---|---|---|---|---|
| f_low_ghz | 3.4915 | 3.4907 | 3.5297 | 3.7208 | 3.7203 | 3.7537 | at most 3.90 |
| f_high_ghz | 4.3880 | 4.3879 | 4.3469 | 4.4352 | 4.4349 | 4.4059 | 4.10 to 4.8 |
| overlap_min_steps | 1.494 | 1.504 | 1.753 | 2.158 | 2.150 | 2.528 | at least 0.25 |
| range_pct | 22.76 | 22.78 | 20.75 | 17.52 | 17.53 | 15.99 | at least 15 |
| varactor_span_min_steps | 2.575 | 2.581 | 2.845 | 3.236 | 3.226 | 3.622 | at least 1.25 |
| half_span_min_steps | 1.080 | 1.202 | 1.235 | 1.387 | 1.289 | 1.556 | at least 1.1 |
| kvco_mhz_per_v | 157.1 | 161.4 | 159.2 | 156.7 | 153.2 | 155.2 |  |
| f_centre_ghz | 3.9398 | 3.9393 | 3.9383 | 4.0780 | 4.0776 | 4.0798 |  |
| band_step_pct | 1.275 | 1.280 | 1.151 | 0.946 | 0.948 | 0.847 |  |
| lock_band, lock_vctrl_v | 10, 0.814 V | 10, 0.839 V | 10, 0.825 V | 7, 0.797 V | 7, 0.840 V | 6, 1.007 V |  |
| swing_min_v | 1.225 | 1.225 | 1.243 | 1.196 | 1.196 | 1.209 |  |
| current_ma | 3.510 | 3.510 | 3.508 | 4.318 | 4.317 | 4.314 |  |
| gate_residual_max_mv |  | 12.27 | 10.35 |  | 8.14 | 6.55 |  |
| gate_correction_max_mhz |  | 3.217 | 2.629 |  | 1.862 | 1.543 |  |
| CPU time (min) | 3.51 | 5.43 | 5.13 | 3.78 | 5.60 | 5.18 |  |

At ss_cold the early reading already missed the half span (1.080, short above VCM). Settled points raise it to 1.202, and the resized design reads 1.235. The resized bank leaves range_pct at ff_hot_low 1% inside its limit. The CPU times were taken on an Intel Xeon at 2.00 GHz shared with two other workers. With the resized bank the core bench gives a start-up gain of 1.79 and 1.26 V of amplitude at ss_cold (run build/r41/a2_core_ss_cold), the bank bench a bit 0 capacitance of 33.7 and 24.2 fF and a switch Q of 71.0 and 66.0 at ss_cold and ff_hot_low, and the varactor bench 146.0 / 45.1 and 137.8 / 45.5 fF at 0.3 / 1.5 V (runs build/r41/a2_bank_CROSSING and a2_varactor_CROSSING). The results table above holds the earlier leaves.

## Model bench at the crossings

The model bench was run once at the two crossings of the design review (R4-9), with `signoff sim signoff/swavelo.toml model --corner ss_hot --at temp=-40` (ss, −40 °C, 1.71 V) and `signoff sim signoff/swavelo.toml model --corner ff_cold --at temp=125 --at vdd=1.71` (ff, 125 °C, 1.71 V). They are ss_cold and ff_hot_low with the coil scale of the corner they start from, which is the same (1.03 and 0.97). Each run measures the schematic blocks at the crossing, fits the model to them and runs the model, so every figure comes from the model. The jitter is an estimate from simulated device noise.

| Model bench | ss, −40 °C, 1.71 V | ff, 125 °C, 1.71 V | Limit |
|---|---|---|---|
| bandwidth_low (MHz) | 1.7879 | 2.0783 | at least 1.5 |
| bandwidth_high (MHz) | 2.0358 | 2.2387 | at most 2.5 |
| phase_margin (deg) | 61.91 | 61.69 | at least 55 |
| closed_loop_bandwidth (MHz) | 3.5286 | 3.7740 |  |
| lock_time (µs) | 41.781 | 41.526 | at most 45 |
| jitter (ps) | 0.6521 | 0.5489 | at most 1.5 |
| band and trim at 121.9, 125 and 128.1 MHz | 8/4, 10/3, 12/2 | 3/6, 6/6, 9/4 |  |
| CPU time (min) | 8.75 | 9.59 |  |

The runs are build/modelbench_ss_cold2 and build/modelbench_ff_hot2, and the CPU times were taken on an Intel Xeon Processor at 2.00 GHz shared with other benches. The crossover spans 1.79 to 2.24 MHz at the crossings, against 1.823 to 2.175 MHz at the three corners in the CI run of commit 2ce98eb. The highest, 2.239 MHz at ff, 125 °C and 1.71 V, stays below the 2.3 MHz under which the design review keeps three trim bits (R4-9). The pump mirrors' mismatch of about 3%, which no corner run holds, would take it to 2.31 MHz, still inside bandwidth_high. The op-amp deck read 84.27 dB and 107.6 MHz at ss, −40 °C and 78.67 dB and 111.9 MHz at ff, 125 °C, as the op-amp bench does at ss_cold and ff_hot_low in the table above.

## Findings

- vco_core at ss_cold. The start-up gain falls to 1.73, against the 3 budgeted at ss_hot, because the tail current is lowest (3.6 mA) with cold, slow devices at 1.71 V and high resistors. The core still starts and reaches 1.31 V differential, and a transistor lock run at this crossing locked. We kept the core as it is and list the margin.
- pfd at ss_cold gives no value. ngspice reported an overflow in the body expression of the kit's resistor model inside the detector (`xr_slow`) during the operating point, then converged by gmin stepping, and signoff voids a run that prints an ngspice error. The bench has not been read at this crossing.
- pfd at ff_hot_low. The complement skew is 7.75 ps against the 5 ps of the detector's row, which holds at the three corners only. The lock window rows hold there.
- The op-amp's output reaches 1.48 V at ff_hot_low and ss_passives_low, both at 125 °C and 1.71 V, against the planned 1.5 V. Its other figures hold.
- The loop filter's zero moves from 264 to 415 kHz with the passives, as at the three corners, since R1 and C2 follow the kit's res and cap corners. The loop gain does not move with them, because the pump current follows VCM over a res_high_po resistor.
- The output buffer's 4 GHz duty is 44.3% at ss_passives_low, just below the 45% of the stretch row output_duty (output buffer note).
- The model bench at ss, −40 °C and 1.71 V gave no figure. Its detector deck ramps the phase error by 25 ps a reference cycle, and 17 cycles ended at 0.56 ns at the detector's pins, below the lag side's lockwin threshold there, so lockwin never rose. The deck now runs again with a ramp of 25 cycles (0.76 ns at the pins there) where lockwin has not risen by the end of the 17 cycles, which suffice at the three corners. At this crossing it read thresholds of 0.659 ns (lag) and 0.580 ns (lead), and the two runs took 22.4 and 34.0 CPU-seconds.
- The model bench at ff, 125 °C and 1.71 V gave no figure. The op-amp deck starts every operating point with source stepping, which failed there at the first operating point and at 16 later ones, and ngspice fell back on a 10 µs transient from zero at each. That left the deck's 1 F and 1 Gohm DC loop far from its operating point (output at 1.71 V, inverting input at 0.45 V), so the open-loop gain read −124.6 dB with no unity-gain frequency. The deck now runs again with gmin stepping when ngspice notes a transient operating point, and fails when that run needs one too. With gmin stepping it read 78.67 dB, 111.9 MHz and an output swing of 0.251 to 1.484 V, against 78.7 dB, 111.9 MHz and 0.256 to 1.481 V from the op-amp bench at ff_hot_low. The failed source-stepping run costs about 30 CPU-seconds before the gmin run (about 10).

Every other figure above holds the block's rows and budgets at the crossings.
