# Output buffer (outbuf)

## Design

The buffer takes the tank at vcop/vcon, squares it, selects one of four clocks and drives clk_out into 100 fF off the macro. The 4 GHz path is kept to four stages after the CML buffer, because at ss_hot every CMOS stage at 4 GHz is slew-limited and each extra stage adds its own duty error.

- Input coupling. The pair is AC coupled through 72 fF MIM caps and biased at 0.75 vdd from a switched res_high_po divider (about 120 kohm, 14 uA), because the tank common mode near vdd/2 left the CML tail in triode at ss_hot.
- CML buffer. An nfet pair (6 um) with a 0.8 mA tail mirrored 40:1 from the 20 uA at ibias, and 740 ohm res_high_po loads for about 0.6 V of swing.
- CML to CMOS. Each CML output is AC coupled (130 fF) into an inverter self-biased at its trip point by a 21 kohm feedback resistor. A weak cross-coupled pair ties the two sides together so that their crossings line up. Only the x1p side drives the mux, and x1n carries an equal dummy load.
- Low-Vt nfets. Every nfet on the 4 GHz path, from the self-biased inverters to the driver, is nfet_01v8_lvt at the same size, because at ss and −40 °C the standard nfet is too slow for this path.
- Mux. Static decode gates turn sel1, sel0, en and pd into four select lines (s0 to s3). The 4 GHz signal passes a NAND with s0 and then the merge NAND. The divided taps and the reference pass their own NANDs and a NAND3, and a branch that forces the merge gate high when nothing is selected.
- Driver. One inverter (14 um nfet, 30 um pfet) into out.
- DC feedback. An 11 kohm resistor is placed across each of the last three stages (4 GHz NAND, merge NAND, driver). At ss_hot these stages have much more gain at DC than at 4.4 GHz, so without the resistors a trip point offset of a few tens of mV drove y to a rail. The driver resistor goes through a transmission gate that opens in pd.

We estimated 2 to 4 fF of wire load on each fast internal node. The route from the tank to the buffer is left to the parent.

| Port | Use |
|---|---|
| vcop, vcon | tank, about 5.7 fF each in differential drive |
| clk2g, clk1g, ref | full-swing CMOS clocks |
| sel1, sel0 | 0 for 4 GHz, 1 for clk2g, 2 for clk1g, 3 for ref |
| en | 0 holds out low |
| out | clk_out, into 100 fF |
| ibias | 20 uA in, nfet diode to vss |
| pd | 1 turns every current off and holds out low |

The block contains 94 transistors (11 of them low-Vt nfets), 11 res_high_po resistors and 5 MIM capacitors.

## Select and enable

With en low or pd high every select line is low, so out is held low whatever sel does. The mux has no synchronizer. A select change with en high switches between two free-running clocks and can cut a pulse short, so the logic holds en low across a tap change (at least 40 ns). en itself is taken as it comes, so the last pulse before en falls and the first after it rises can be cut short on every tap. The behavioural model's clk_out gates en the same way.

Three attempts to retime en have failed (see the design failures), so the enable sweep of outbuf_bench and the logic bench's tap_change_no_runt case are listed misses. That case sees pulses of 30, 54 and 66 ps on the 4 GHz tap and 400 ps on the 1 GHz tap of the model's clk_out (run build/tapchange_logic_u, model).

The CML buffer and both self-biased inverters keep running at the divided taps, the reference and with en low, so the tank load does not change with the tap. With en low the block still draws 1.5 mA at tt (scratch run, 4.1 GHz tank).

## Results

Bench outbuf_bench on the schematic, run with `signoff sim signoff/swavelo.toml outbuf_bench --corner CORNER` and, for the other temperatures, `--at temp=-40` or `--at temp=125`. The tank is a 4.1 GHz sine of 0.8 V peak differential through 150 ohm each side. The taps are 2.05 GHz, 1.025 GHz and 125 MHz pulses with 30 ps edges through 100 ohm. duty_2g_pct and duty_1g_pct are for 50 % pulse sources on clk2g and clk1g, and so leave out the divider's own duty.

- Stepped run. One transient selects the 4 GHz tap, lets the self-bias settle for 12 ns and counts 32 cycles. It then steps sel to the 2 GHz tap, the 1 GHz tap and the reference, and counts 16, 8 and 1 cycles of each from 1.1 ns after the change, with en held high. Each window spans a whole number of cycles, so a clean output gives exactly that many rises and falls whatever its phase. edge_ps is printed only when no cycle is missed, because a failed measure would void the whole run.
- Top band. A second transient repeats the 4 GHz tap at 4.5 GHz with the tank at 1.5 V peak differential (missed_top), with its own 12 ns settle and 36 cycles counted. This is about the top of band 15 at ff_cold (4.50 GHz) with the largest swing the tank gives (1.47 V at ff_cold).
- Enable sweep. On each tap en starts low and is then toggled with a period a fraction of a tap period longer than a whole number of periods, so that its edges step through one period of the tap. On the 4 GHz tap en is high for 4 periods and low for 8, in 25 steps of 9.8 ps after the 12 ns settle, at a 5 ps time step. The 2 GHz tap, the 1 GHz tap and the reference take 10, 8 and 4 steps, with en high and low for 3 periods each, and run with the tank stopped to save CPU time. A runt is a high or low pulse at half supply shorter than 40% of the tap period, or a crossing of half supply that does not go on to 80% (or 20%) of vdd. The bench prints runts for each tap and their sum (runts). No row gates the count while the enable is unretimed, because a gate comes with the retiming it guards; the counts stand in signoff/pending.

| Figure | tt, 27 °C | tt, −40 °C | tt, 125 °C | ss_hot, 125 °C | ss_hot, −40 °C | ff_cold, −40 °C | ff_cold, 125 °C |
|---|---|---|---|---|---|---|---|
| missed_4g | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| duty_4g_pct | 49.9 | 50.8 | 49.9 | 48.9 | 50.8 | 50.8 | 50.2 |
| missed_top | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| duty_top_pct | 49.6 | 49.2 | 49.9 | 51.6 | 51.9 | 50.3 | 49.7 |
| missed_2g | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| duty_2g_pct | 49.2 | 49.1 | 48.5 | 48.0 | 49.5 | 47.1 | 50.2 |
| missed_1g | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| duty_1g_pct | 48.2 | 47.8 | 47.8 | 47.3 | 47.5 | 47.2 | 49.0 |
| missed_ref | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| duty_ref_pct | 49.6 | 49.5 | 49.6 | 49.5 | 49.4 | 49.5 | 49.7 |
| power_mw (4.1 GHz into 100 fF) | 5.91 | 5.80 | 6.11 | 4.98 | 4.71 | 6.91 | 7.49 |
| edge_ps (slower of rise and fall, 20 to 80%) | 36.8 | 36.4 | 38.5 | 45.2 | 46.0 | 30.3 | 33.6 |
| input_ff (at vcop, 4.1 GHz) | 5.67 | 5.70 | 5.68 | 5.82 | 5.87 | 5.54 | 5.53 |
| disabled_out_mv (en low) | 7.2 | 5.9 | 9.1 | 9.0 | 5.6 | 6.3 | 9.6 |
| powerdown_ua | 1.45 | 1.44 | 0.01 | 1.06 | 1.25 | 1.63 | 10.2 |
| CPU time of the run (min) | 2.3 | 2.1 | 2.3 | 2.0 | 2.4 | 2.0 | 2.1 |

The CPU times in this table were taken on a shared machine with about twice as many ngspice runs as cores, before the enable sweep was added. The power-down current rises to 10.2 µA at ff and 125 °C. It has no row, and we have not split it by device.

The table comes from an earlier deck, which gave each source its own transient and counted 20 ns of each (40 ns for the reference). We moved the two divided taps and the reference into one transient after the 4 GHz count and shortened the counts to 32, 16, 8, 1 and 36 cycles, since once the self-bias has settled the output repeats every cycle. At ss_hot and −40 °C the stepped deck gives every figure of the table to the printed digit except duty_ref_pct (49.43 against 49.45). At tt it gives the same missed counts at 27, −40 and 125 °C, and duty moves by 0.03 points or less, power by 0.03% and edge_ps not at all. At ss_hot and −40 °C, with 11 or 12 ngspice runs on 8 cores, the earlier deck took 101 CPU-seconds and the stepped deck 55 while it still counted two reference cycles (runs build/s3d/outbuf_before_ssm40 and outbuf_ssm40b), and 44 s with one (build/s3d/outbuf_ssm40c). A run at tt and its two temperatures took 56 s (build/s3d/outbuf_tt2). The reference count (missed_ref) has no row.

The enable sweep gives these counts (runs build/tapchange_f_*, schematic, on an Intel Xeon Processor at 2.00 GHz shared with other ngspice runs).

| Figure | tt, 27 °C | tt, −40 °C | tt, 125 °C | ss_hot, 125 °C | ss_hot, −40 °C | ff_cold, −40 °C | ff_cold, 125 °C |
|---|---|---|---|---|---|---|---|
| runts_4g (25 steps at 4.1 GHz) | 9 | 9 | 9 | 29 | 3 | 11 | 11 |
| runts_2g (10 steps) | 4 | 3 | 4 | 4 | 5 | 7 | 4 |
| runts_1g (8 steps) | 6 | 6 | 5 | 5 | 5 | 6 | 6 |
| runts_ref (4 steps) | 5 | 5 | 5 | 5 | 5 | 5 | 5 |
| runts, the sum | 24 | 23 | 23 | 43 | 18 | 29 | 26 |
| sweep_pulses_4g (upward crossings of half supply) | 76 | 76 | 75 | 56 | 27 | 89 | 86 |
| CPU time of the whole run (min) | 1.5 | 1.5 | 1.3 | 1.6 | 1.5 | 1.4 | 1.4 |

The same runs repeat the stepped and top-band figures of the first table to its printed digit, except duty_4g_pct at ss_hot (48.96), duty_1g_pct at ss_hot and −40 °C (47.55), and power_mw at ss_hot and −40 °C (4.70) and at ff_cold and 125 °C (7.48). The deck without the sweep also gives 48.96 at ss_hot on this tree (run build/tapchange_o_ss). An earlier version of the sweep put en's breakpoint at 12 ns in every run, which moved an edge across the start of the 4 GHz window, so that run counted 31 of 32 cycles at ff_cold and 125 °C and printed no edge_ps (build/tapchange_u_ff125). en now holds its breakpoint beyond every run but the sweep.

At ss_hot and −40 °C only 27 pulses crossed half supply in the 4 GHz sweep, against 56 to 89 at the other points, so after each 2 ns with en low the path there takes several cycles to swing again. We have not traced this further.

Without the sweep the deck took 0.72 CPU-minutes at tt and 0.76 at ss_hot (runs build/tapchange_o_tt and o_ss), and with it 1.5 and 1.6 in the table above, about 0.8 CPU-minutes more a run. A longer sweep, with en high for 6 periods and low for 10 at a 4 ps step, took 2.1 and 1.9 (build/tapchange_n_tt and n_ss) and gave the same counts at tt, and 81 runts at ss_hot and 50 at ss_hot and −40 °C (build/tapchange_u_*), so the count at ss_hot depends on how long en stays low.

The crossings of benches/crossings.toml were run once outside CI with `signoff sim benches/crossings.toml outbuf_bench --corner CORNER` (ss_cold is the ss_hot column at −40 °C above).

| Figure | ff_hot_low (ff, 125 °C, 1.71 V) | ss_passives_low (ss, 125 °C, res and cap low) | ff_passives_high (ff, −40 °C, 1.89 V, res and cap high) |
|---|---|---|---|
| missed_4g | 0 | 0 | 0 |
| duty_4g_pct | 50.8 | 44.3 | 51.4 |
| missed_top | 0 | 0 | 0 |
| duty_top_pct | 50.3 | 45.7 | 51.9 |
| missed_2g, missed_1g, missed_ref | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| duty_2g_pct | 50.0 | 47.2 | 47.5 |
| duty_1g_pct | 49.0 | 46.9 | 47.4 |
| power_mw | 5.78 | 4.81 | 6.85 |
| edge_ps | 37.7 | 47.2 | 30.0 |
| CPU time (min) | 2.3 | 2.5 | 2.6 |

The slow transistors with low passives give the lowest duty (44.3% at 4.1 GHz), still without a missed cycle.

Scratch runs outside signoff on the same schematic (10 ns counts) covered the top band and the large tank swing.

| Corner | Tank (peak differential) | Missed | Duty |
|---|---|---|---|
| ss, −40 °C | 4.4 GHz, 1.32 V | 0 | 51.6% |
| ss, −40 °C | 4.8 GHz, 0.8 V | 48 of 48 | |
| ss, −40 °C | 4.8 GHz, 1.5 V | 0 | 56.5% |
| ss_hot | 4.8 GHz, 0.8 V | 0 | 46.8% |
| ss_hot | 4.8 GHz, 1.5 V | 0 | 52.5% |
| tt | 4.4 GHz, 1.5 V | 0 | 49.9% |
| ff_cold | 4.4 GHz, 1.5 V | 0 | 50.5% |
| ff, 125 °C | 4.4 GHz, 1.5 V | 0 | 50.0% |

Before the change to low-Vt nfets, 16 ns scratch runs counted over their last 6 ns found no missed cycle at ss_hot, tt and ff_cold for the top band and the large swing.

## Design failures

- Tail in triode. With the pair's gates at the tank common mode, the tail node sat at 33 mV at ss_hot and the whole block drew 0.44 mA at its operating point. We AC coupled the pair and biased it from the divider, which puts the tail node at 0.23 V at ss_hot.
- Long CMOS chain. The first cut had six stages after the CML buffer. At ss_hot each stage shrank the pulse of one polarity, and at 4.4 GHz out stopped switching once the self-bias had settled. We cut the path to four stages at a fanout of about 2.
- Slow self-bias. A 50 kohm feedback resistor with 130 fF settled in about 6.5 ns, so short runs were read before the bias had moved and looked better than the settled circuit. The resistor is now 21 kohm and the bench counts from 12 ns.
- Disabled level. Removing the predriver left out high with en low and in pd, and in pd the cross-coupled pair fought the parked inputs (394 uA). The slow-tap branch now forces the merge gate high when disabled, and x1inn parks high while x1inp parks low.
- 2 GHz duty. A 2.5 um pfet at a fanout near 6 in the NAND that feeds the merge gate from the slow taps gave 43.5% at tt. A 14 um pfet fixed it.
- Knife edge at the top band. Without DC feedback, ss_hot at 4.4 GHz passed at 0.8 V and failed at 1.5 V (out stuck high), and a 10% change in one pfet width moved it between working and stuck. The DC feedback resistors removed this, and the driver pfet was then cut from 40 to 30 um to centre the duty.
- Slow and cold corner. In a transistor lock run at ss, −40 °C and 1.71 V, clk_out sat between 1.30 and 1.74 V and missed every cycle of the last 32 reference periods (tank at 1.32 V differential), and outbuf_bench at ss and −40 °C missed 82 of 82 cycles with the 0.8 V tank. The self-biased inverter gave only 0.2 to 1.13 V at 4.1 GHz and every later stage ran as a small-signal amplifier with a gain near one. Removing the DC feedback did not help (y then stuck low). We changed the eleven nfets of the 4 GHz path to nfet_01v8_lvt, which gives 50.8% duty at 4.1 GHz and 0.8 V (outbuf_bench) and 51.6% at 4.4 GHz and 1.32 V (scratch run), both full swing, for 5.91 against 5.65 mW at tt. Run with the earlier block, the bench reads 82 missed cycles at 4.1 GHz and 90 at the top band. The rows clk_out_4g1_temps, clk_out_2g_temps, clk_out_1g_temps and clk_out_top_temps hold outbuf_bench at −40 and 125 °C at every corner.
- Duty correction. A stronger cross-coupled pair (1 and 2.5 um) latched at ss_hot at 4.4 GHz. A complementary path with cross-coupled pairs at every node also latched there and raised the power to 8.5 mW at tt. Both were dropped.
- First retiming attempt, not kept. A clock-gating latch per divided tap and the reference, and two latches in a row on the 4 GHz path, clocked rail to rail by a switching dummy gate on x1n. A toggle case gave no runt at tt and ff_cold at −40 °C, but 9 at ss_hot and 2 at ss_hot and −40 °C, where the second latch's output hung at 0.5 to 0.6 V for a cycle. The block grew to 170 transistors and 6.43 mW at tt, its 4 GHz duty at ss and −40 °C moved to 53 to 58%, and outbuf_bench took 5 CPU-minutes against 2 (runs build/h12/outbuf2_*, schematic).
- Second retiming attempt, not kept. Two master-slave pairs of clocked inverters, one clocked by g0 for the 4 GHz tap and one by the selected divided tap or the reference, with the model's clk_out gated the same way. A scratch toggle deck (16 phases a period) gave no runt at tt and ff_cold at 4.1 GHz, at tt on the 2 GHz tap and at ss and −40 °C on the 1 GHz tap, against 5 at tt with the present block, but 17 at ss_hot at 4.1 GHz (the first pulse after en rises) and 12 at ss and −40 °C with the 4.5 GHz tank. With the model gated the logic bench passed all 30 cases (runs build/s3f/logic1 and logic2). The block grew to 155 transistors and 6.21 mW at tt, its 4 GHz duty at ss_hot fell from 48.9 to 46.5%, the vco bench at ff_cold took 7.58 against 5.29 CPU-minutes (runs build/lead/ob_new_vco and ob_old_vco) and outbuf_bench at ss and −40 °C 116 against 59 CPU-seconds (build/s3f/cpu_new and cpu_old).
- Second attempt, sizing steps. Latches written through nfets with weak keepers raised their outputs in about 150 ps and left 14 pulses under 40% at tt. Clocked inverters with local inverters on x1p and x1n put 7 to 8 um more gate on each, and out then stuck high at 4.5 GHz at ss and −40 °C. Clocking from x1n alone left pulses of 37 to 96 ps at tt, and a switching copy of g0 on x1n gave clean clocks but 6.55 mW at tt. The slow taps' latches, written through nfets against 0.42 um keepers, gave 108 to 186 ps pulses on the 2 GHz tap until they became clocked inverters. A slave left on after a tap change held out high for about 450 ps and cost 16 cycles of the 2 GHz tap at ss and −40 °C, and clearing the slow master while the 4 GHz tap was picked delayed the first 2 GHz pulse by 1.4 ns and cost a cycle at ss_hot (scratch runs build/s3f/tog_new*, schematic).
- Third retiming attempt, not kept. en was taken by SCL latches clocked by the tank at the pair gates (a flip-flop on the rising edge of out, one cycle of delay and a gating latch open while out is low), and the gating latch steered the half of the CML pair that conducts while out is high, so the gate sat ahead of the CML-to-CMOS stage. The divided taps and the reference kept the second attempt's clocked inverters with a third latch in front. The enable sweep in its longer form (en high for 6 periods and low for 10 on the 4 GHz tap, 8 reference steps) gave 12 runts at tt, all on the 4 GHz tap (107 pulses), against 9 on that tap and 24 in all with the present block. At ss_hot it gave 23 runts in 65 pulses on the 4 GHz tap and 10 in 43 on the 2 GHz tap, against 67 and 4. The block grew to 234 transistors and 6.35 mW at tt (against 6.3 mW), its 4 GHz duty at ss_hot fell to 45.8% and input_ff at tt rose to 7.27 fF. outbuf_bench at tt took 7.3 against 2.0 CPU-minutes with the same sweep, and the vco bench at ff_cold 7.95 against 4.54, with range edges within 3 MHz (runs build/tapchange_tt4, tapchange_r_ss and tapchange_r_vco against tapchange_u_tt, tapchange_u_ss and tapchange_u_vco, schematic). With the model's clk_out gated as for the second attempt, the logic bench passed all 30 cases (run build/tapchange_logic, model). The block and the model went back to the unretimed enable, since the retimed block was over the power budget and still left runts.
- Third attempt, causes. The AC-coupled self-bias follows the mean of cmln, so every state of the gate other than a plain pass moved the bias and shortened the first pulses after en rose. Opening the feedback switches while the gate blocked and passing the clock while en was low reduced this but did not remove it. The gating latch also drove 20 um of steering gate, about 200 ps of RC at 120 uA against a 122 ps half cycle, so the steering was still moving when the first pulse began (61 ps at tt, scratch run). A driver fast enough would need about the buffer's own 0.8 mA, and only 0.39 mW is left in the budget.

## Open items

- en is not retimed, so the enable sweep's runt counts stand in signoff/pending and the logic bench's tap_change_no_runt case is a listed miss.
- No mismatch run has been made, and the layout wire loads are estimates.
- The duty at ss with low passives is 44.3%, just below the 45 to 55% of the stretch row output_duty, which the loop bench reads at the three corners only.
- At ss and −40 °C the 4 GHz path stops between 4.4 and 4.8 GHz with the smallest tank swing (scratch runs). This is above the 4.39 GHz that the oscillator reaches there, but below the 4.8 GHz that the oscillator_top row allows.
- Power at tt is 5.9 mW against 6.3 mW in the budget, and the front end keeps its current at the divided taps and with en low.
- The transistor lock run at ss, −40 °C and 1.71 V that first showed the slow and cold failure has not been repeated with the changed block.
- At ss_hot and −40 °C the 4 GHz path gives only 27 pulses in the enable sweep against 56 to 89 elsewhere, so it seems slow to restart after en has been low. The cause has not been traced.
