# Output buffer (outbuf)

## Design

The buffer takes the tank at vcop/vcon, squares it, selects one of four clocks and drives clk_out into 100 fF off the macro. The 4 GHz path is kept to four stages after the CML buffer, because at ss_hot every CMOS stage at 4 GHz is slew-limited and each extra stage adds its own duty error.

- Input coupling. The tank common mode sits near vdd/2, which left the CML tail in triode at ss_hot. The pair is therefore AC coupled through 72 fF MIM caps and biased at 0.75 vdd from a switched res_high_po divider (about 120 kohm, 14 uA).
- CML buffer. An nfet pair (6 um) with a 0.8 mA tail mirrored 40:1 from the 20 uA at ibias, and 740 ohm res_high_po loads for about 0.6 V of swing.
- CML to CMOS. Each CML output is AC coupled (130 fF) into an inverter self-biased at its trip point by a 21 kohm feedback resistor. A weak cross-coupled pair ties the two sides together so that their crossings line up. Only the x1p side drives the mux, and x1n carries an equal dummy load.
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

The block contains 94 transistors, 11 res_high_po resistors and 5 MIM capacitors.

## Select and enable

With en low or pd high every select line is low, so out is held low whatever sel does. The mux has no synchronizer. A select change with en high switches between two free-running clocks and can cut a pulse short, so the logic must hold en low across a tap change. en is also taken as it comes, so the first pulse after en rises can be short unless en rises while the new tap is low.

The CML buffer and both self-biased inverters keep running at the divided taps, the reference and with en low, so the tank load does not change with the tap. With en low the block still draws 1.5 mA at tt (scratch run, 4.1 GHz tank).

## Results

Bench outbuf_bench on the schematic, run with `signoff sim` at each corner. The tank is a 4.1 GHz sine of 0.8 V peak differential through 150 ohm each side. The taps are 2.05 GHz, 1.025 GHz and 125 MHz pulses with 30 ps edges through 100 ohm. Cycles and duty are counted from 12 ns over 20 ns (40 ns for the reference).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| missed_4g | 0 | 0 | 0 |
| duty_4g_pct | 49.2 | 47.7 | 48.4 |
| missed_2g | 0 | 0 | 0 |
| duty_2g_pct | 48.8 | 47.5 | 47.5 |
| missed_1g | 0 | 0 | 0 |
| duty_1g_pct | 47.8 | 47.2 | 47.3 |
| missed_ref | 0 | 0 | 0 |
| duty_ref_pct | 49.6 | 49.5 | 49.5 |
| power_mw (4.1 GHz into 100 fF) | 5.65 | 4.69 | 6.63 |
| edge_ps (slower of rise and fall, 20 to 80%) | 37.5 | 48.2 | 29.9 |
| input_ff (at vcop, 4.1 GHz) | 5.67 | 5.82 | 5.54 |
| disabled_out_mv (en low) | 7.6 | 9.2 | 6.6 |
| powerdown_ua | 1.4 | 1.1 | 1.6 |

Scratch runs outside signoff on the same schematic (16 ns transients, counted over the last 6 ns) covered the top band and the large tank swing. No cycle was missed in any of them.

| Corner | Tank (peak differential) | Duty |
|---|---|---|
| ss_hot | 4.4 GHz, 0.8 V | 47.4% |
| ss_hot | 4.4 GHz, 1.5 V | 55.2% |
| ss_hot | 4.25 GHz, 1.5 V | 53.3% |
| ss_hot | 4.1 GHz, 1.5 V | 51.9% |
| ss_hot | 3.9 GHz, 1.5 V | 51.8% |
| tt | 4.4 GHz, 0.8 V | 47.9% |
| tt | 4.4 GHz, 1.5 V | 48.5% |
| ff_cold | 4.4 GHz, 1.5 V | 48.3% |

## Design failures

- Tail in triode. With the pair's gates at the tank common mode, the tail node sat at 33 mV at ss_hot and the whole block drew 0.44 mA at its operating point. We AC coupled the pair and biased it from the divider, which puts the tail node at 0.23 V at ss_hot.
- Long CMOS chain. The first cut had six stages after the CML buffer (self-biased inverter, squaring inverter, two NANDs, predriver, driver). At ss_hot each stage shrank the pulse of one polarity, and at 4.4 GHz out stopped switching once the self-bias had settled. We cut the path to four stages at a fanout of about 2.
- Slow self-bias. A 50 kohm feedback resistor with 130 fF settled in about 6.5 ns, so short runs were read before the bias had moved and looked better than the settled circuit. The resistor is now 21 kohm and the bench counts from 12 ns.
- Disabled level. Removing the predriver left out high with en low and in pd, and in pd the cross-coupled pair fought the parked inputs (394 uA). The slow-tap branch now forces the merge gate high when disabled, and x1inn parks high while x1inp parks low.
- 2 GHz duty. The NAND that feeds the merge gate from the slow taps had a 2.5 um pfet at a fanout near 6, which gave 43.5% at tt. A 14 um pfet fixed it.
- Knife edge at the top band. Without DC feedback, ss_hot at 4.4 GHz passed at 0.8 V and failed at 1.5 V (out stuck high), and a 10% change in one pfet width moved it between working and stuck. The DC feedback resistors removed this, and the driver pfet was then cut from 40 to 30 um to centre the duty.
- Duty correction that did not work. A stronger cross-coupled pair (1 and 2.5 um) latched at ss_hot at 4.4 GHz. A complementary path with cross-coupled pairs at every node also latched there and raised the power to 8.5 mW at tt. Both were dropped.

## Open items

- No mismatch run has been made, and the layout wire loads are estimates.
- The bench holds the tank at 0.8 V peak differential. The 1.5 V and 4.4 GHz cases above are scratch runs only.
- Power at tt is 5.7 mW against 6.3 mW in the budget, and the front end keeps its current at the divided taps and with en low.
