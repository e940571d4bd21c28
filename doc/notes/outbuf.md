# Output buffer (outbuf)

## Design

The buffer takes the tank at vcop/vcon, squares it, selects one of four clocks and drives clk_out into 100 fF off the macro. The 4 GHz path is kept to four stages after the CML buffer, because at ss_hot every CMOS stage at 4 GHz is slew-limited and each extra stage adds its own duty error.

- Input coupling. The tank common mode sits near vdd/2, which left the CML tail in triode at ss_hot. The pair is therefore AC coupled through 72 fF MIM caps and biased at 0.75 vdd from a switched res_high_po divider (about 120 kohm, 14 uA).
- CML buffer. An nfet pair (6 um) with a 0.8 mA tail mirrored 40:1 from the 20 uA at ibias, and 740 ohm res_high_po loads for about 0.6 V of swing.
- CML to CMOS. Each CML output is AC coupled (130 fF) into an inverter self-biased at its trip point by a 21 kohm feedback resistor. A weak cross-coupled pair ties the two sides together so that their crossings line up. Only the x1p side drives the mux, and x1n carries an equal dummy load.
- Low-Vt nfets. Every nfet on the 4 GHz path, from the self-biased inverters to the driver, is nfet_01v8_lvt at the same size. At ss and −40 °C the standard nfet is too slow for this path (see the design failures).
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

With en low or pd high every select line is low, so out is held low whatever sel does. The mux has no synchronizer. A select change with en high switches between two free-running clocks and can cut a pulse short, so the logic must hold en low across a tap change. en is also taken as it comes, so the first pulse after en rises can be short unless en rises while the new tap is low.

The CML buffer and both self-biased inverters keep running at the divided taps, the reference and with en low, so the tank load does not change with the tap. With en low the block still draws 1.5 mA at tt (scratch run, 4.1 GHz tank).

## Results

Bench outbuf_bench on the schematic, run with `signoff sim signoff/swavelo.toml outbuf_bench --corner CORNER` and, for the other temperatures, `--at temp=-40` or `--at temp=125`. The tank is a 4.1 GHz sine of 0.8 V peak differential through 150 ohm each side. The taps are 2.05 GHz, 1.025 GHz and 125 MHz pulses with 30 ps edges through 100 ohm. One transient selects the 4 GHz tap, lets the self-bias settle for 12 ns and counts 32 cycles. It then steps sel to the 2 GHz tap, the 1 GHz tap and the reference, and counts 16, 8 and 1 cycles of each from 1.1 ns after the change, with en held high. A second transient repeats the 4 GHz tap at 4.5 GHz with the tank at 1.5 V peak differential (missed_top), with its own 12 ns settle and 36 cycles counted. This is about the top of band 15 at ff_cold (4.50 GHz) with the largest swing the tank gives (1.47 V at ff_cold). Each window spans a whole number of cycles, so a clean output gives exactly that many rises and falls whatever its phase. edge_ps is printed only when no cycle is missed, because a failed measure would void the whole run.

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

The CPU times were taken on a shared machine with about twice as many ngspice runs as cores. The power-down current rises to 10.2 µA at ff and 125 °C. It has no row, and we have not split it by device.

The table comes from the earlier deck, which gave each source its own transient and counted 20 ns of each (40 ns for the reference). CI runs the deck nine times, so we moved the two divided taps and the reference into one transient after the 4 GHz count and shortened the counts to 32, 16, 8, 1 and 36 cycles. Once the self-bias has settled the output repeats every cycle, so a longer count adds no check, and the 12 ns settle stays in both transients. The reference count (missed_ref) has no row.

At ss_hot and −40 °C the stepped deck gives every figure of the table to the printed digit except duty_ref_pct (49.4 both ways, 49.43 against 49.45). At tt it gives the same missed counts at 27, −40 and 125 °C, and duty moves by 0.03 points or less, power by 0.03% and edge_ps not at all. At ss_hot and −40 °C, with 11 or 12 ngspice runs on 8 cores, the earlier deck took 101 CPU-seconds and the stepped deck 55, run side by side while it still counted two reference cycles (runs build/s3d/outbuf_before_ssm40 and outbuf_ssm40b). With one reference cycle it took 44 s in a later run (build/s3d/outbuf_ssm40c), and 56 s a run at tt and its two temperatures (build/s3d/outbuf_tt2).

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

Scratch runs outside signoff on the same schematic (16 ns transients, counted over the last 6 ns) covered the top band and the large tank swing before the change to low-Vt nfets, and found no missed cycle at ss_hot, tt and ff_cold. After the change, scratch runs with a 10 ns count gave these results.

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

## Design failures

- Tail in triode. With the pair's gates at the tank common mode, the tail node sat at 33 mV at ss_hot and the whole block drew 0.44 mA at its operating point. We AC coupled the pair and biased it from the divider, which puts the tail node at 0.23 V at ss_hot.
- Long CMOS chain. The first cut had six stages after the CML buffer (self-biased inverter, squaring inverter, two NANDs, predriver, driver). At ss_hot each stage shrank the pulse of one polarity, and at 4.4 GHz out stopped switching once the self-bias had settled. We cut the path to four stages at a fanout of about 2.
- Slow self-bias. A 50 kohm feedback resistor with 130 fF settled in about 6.5 ns, so short runs were read before the bias had moved and looked better than the settled circuit. The resistor is now 21 kohm and the bench counts from 12 ns.
- Disabled level. Removing the predriver left out high with en low and in pd, and in pd the cross-coupled pair fought the parked inputs (394 uA). The slow-tap branch now forces the merge gate high when disabled, and x1inn parks high while x1inp parks low.
- 2 GHz duty. The NAND that feeds the merge gate from the slow taps had a 2.5 um pfet at a fanout near 6, which gave 43.5% at tt. A 14 um pfet fixed it.
- Knife edge at the top band. Without DC feedback, ss_hot at 4.4 GHz passed at 0.8 V and failed at 1.5 V (out stuck high), and a 10% change in one pfet width moved it between working and stuck. The DC feedback resistors removed this, and the driver pfet was then cut from 40 to 30 um to centre the duty.
- Slow and cold corner. In a transistor lock run at ss, −40 °C and 1.71 V, clk_out sat between 1.30 and 1.74 V and missed every cycle of the last 32 reference periods, with the tank at 1.32 V differential. outbuf_bench at ss_hot moved to −40 °C showed the same with the 0.8 V tank (82 of 82 cycles missed, out stuck high). The CML buffer still swung 0.8 V, but the self-biased inverter gave only 0.2 to 1.13 V at 4.1 GHz and each later stage lost more, so every node of the CMOS path ran as a small-signal amplifier with a gain near one and y never reached the driver's trip point. Removing the DC feedback resistors did not help (y then stuck low). We changed the eleven nfets of the 4 GHz path to nfet_01v8_lvt at the same sizes. At ss and −40 °C the duty is then 50.8% at 4.1 GHz and 0.8 V (outbuf_bench) and 51.6% at 4.4 GHz and 1.32 V (scratch run of the same schematic), both full swing. The power at tt rose from 5.65 to 5.91 mW, within the 6.3 mW budget. In a scratch run at 4.8 GHz with the 0.8 V tank the ss, −40 °C case still misses cycles, so the margin above the oscillator's 4.39 GHz there is under 0.4 GHz. The rows clk_out_4g1_temps, clk_out_2g_temps, clk_out_1g_temps and clk_out_top_temps hold outbuf_bench at −40 and 125 °C at every corner. Run with the earlier block at ss and −40 °C, the changed bench reads 82 missed cycles at 4.1 GHz and 90 at the top band.
- Duty correction that did not work. A stronger cross-coupled pair (1 and 2.5 um) latched at ss_hot at 4.4 GHz. A complementary path with cross-coupled pairs at every node also latched there and raised the power to 8.5 mW at tt. Both were dropped.

- Unretimed enable, still open. First retiming attempt. en reaches the select decode as it comes, so the last pulse before en falls and the first after it rises can be cut short. The logic bench (case tap_change_no_runt) sees pulses of 106 and 74 ps on the model's clk_out, which gates en the same way. We tried retiming en on the selected clock: a clock-gating latch per divided tap and the reference, open while its clock is low, and on the 4 GHz path two latches in a row (one open while out is high, one while it is low) driving the merge gate's second input, with the dummy gate on x1n switching to clock them rail to rail. A case in outbuf_bench toggled en ten times over 20 ns at steps of a tenth of the 4.1 GHz period and counted pulses under 40% of the period. The retimed block gave no runt at tt (27 C) and ff_cold (-40 C), but 9 at ss_hot and 2 at ss_hot and -40 C, where the second latch's output hung at 0.5 to 0.6 V for a cycle. It also raised the block to 170 transistors and 6.43 mW at tt (against 6.3 mW budgeted), moved the 4 GHz duty at ss and -40 C to 53 to 58%, and made each outbuf_bench run cost 5 CPU-minutes against 2. It was not kept, and the model's clk_out was left ungated to match the transistor block (runs build/h12/outbuf2_*, schematic).
- Second retiming attempt, not kept. en passed two master-slave pairs of clocked inverters, one clocked by g0 (with its inverse and an inverter on x1n) for the 4 GHz tap and one clocked by the selected divided tap or reference, so that the gate moved only while the selected clock was low, and the model's clk_out gated en the same way. A scratch deck (build/s3f/toggle.py, schematic) toggled en 16 times at phases a sixteenth of a tap period apart and counted pulses under 40% of the period. The block gave none at tt and ff_cold at 4.1 GHz, at tt on the 2 GHz tap and at ss and −40 °C on the 1 GHz tap, against 5 at tt with the present block, but 17 at ss_hot at 4.1 GHz (the first pulse after en rises) and 12 at ss and −40 °C with the 4.5 GHz tank, all within its first 5 ns. With the model gated the logic bench passed all 30 cases (runs build/s3f/logic1 and logic2). The block grew from 94 to 155 transistors, its power at tt from 5.91 to 6.21 mW (outbuf_bench) and its 4 GHz duty at ss_hot fell from 48.9 to 46.5%. The latches clocked at 4 GHz also raised the CPU time of every deck that runs the oscillator with its loads: the vco bench at ff_cold took 7.58 against 5.29 CPU-minutes with the same figures (runs build/lead/ob_new_vco and ob_old_vco), and outbuf_bench at ss and −40 °C 116 against 59 CPU-seconds (build/s3f/cpu_new and cpu_old). Since the oscillator runs in the vco, spur, loop, model and agree benches, that would have put CI past its CPU budget while the runts at ss_hot remained, so the block and the model went back to the unretimed enable. Its sizing steps are in the next two entries.
- Second attempt, latches too slow for the 4 GHz half cycle. Latches written through nfets only, with weak cross-coupled keepers, raised their outputs through the keeper pfet in about 150 ps, so slowb moved while out was high (14 pulses under 40% at tt). Clocked inverters with local inverters on x1p and x1n put 7 to 8 um more gate on each, and at ss and −40 °C out then stuck high at 4.5 GHz. Clocking from x1n alone with high-Vt pfets kept x1p and the duty as before, but the slave came late and left pulses of 37 to 96 ps at tt. A switching copy of g0 on x1n gave clean clocks but 6.55 mW at tt. We now clock the slave from g0 itself, with clk_fastn on its nfets so that slowb rises a gate sooner. The slow taps' latches, written through nfets against 0.42 um keepers, gave 108 to 186 ps pulses on the 2 GHz tap until they too became clocked inverters (scratch runs build/s3f/tog_new*, schematic).
- Second attempt, slave left on after a tap change. g0 stops high when the 4 GHz tap is not picked, so its slave kept the last state, out stayed high for about 450 ps after a change to the 2 GHz tap with en high, and outbuf_bench at ss and −40 °C missed 16 cycles of that tap. xmp_hold_fast_idle now turns the slave off, with the keeper's pull-down opened by pick0. Clearing the slow master while the 4 GHz tap was picked then delayed the first 2 GHz pulse by 1.4 ns and cost one cycle at ss_hot, so the master follows en there instead, through 2 um pfets that outrun its keeper at ss and −40 °C.

## Open items

- The enable is not retimed (see the design failures), so the logic bench's tap change case is a listed miss.
- No mismatch run has been made, and the layout wire loads are estimates.
- The duty at ss with low passives is 44.3%, just below the 45 to 55% of the stretch row output_duty, which the loop bench reads at the three corners only.
- At ss and −40 °C the 4 GHz path stops between 4.4 and 4.8 GHz with the smallest tank swing (scratch runs). This is above the 4.39 GHz that the oscillator reaches there, but below the 4.8 GHz that the oscillator_top row allows.
- Power at tt is 5.9 mW against 6.3 mW in the budget, and the front end keeps its current at the divided taps and with en low.
- The transistor lock run at ss, −40 °C and 1.71 V that first showed the failure has not been repeated with the changed block.
