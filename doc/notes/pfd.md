# Phase-frequency detector (pfd)

## Design

The detector is the usual tristate PFD on rising edges. Each side is a dynamic flip-flop with its data input tied high. A precharged node (up_arm, dn_arm) is set while the clock is low, the rising clock edge then discharges up_b or dn_b, and an inverter gives the internal UP or DN (up_int, dn_int). A NAND of up_int and dn_int feeds a second NAND with the inverted hold, whose output clears both arm nodes. No delay stages were needed, because the path through both NANDs and a flip-flop already gives a reset delay of about 230 ps at tt. Both outputs therefore pulse at zero phase error, and there is no dead zone. hold = 1 drives the reset directly, so no pulse can start.

Each output pair is driven through a predriver on one side and an always-on pass gate on the other, which matches the delays of up and upb (and of dn and dnb) to within 14 ps at every corner. The final inverters (n 2 um, p 4 um) drive about 30 fF of pump switch gates with edges near 50 ps. fb sees a dummy inverter equal to the capture clock inverter on ref, so both inputs carry the same load.

The block has 119 transistors, one of them an nfet used as a capacitor, and one resistor.

## Lock window

The lock window tells the logic whether the phase error was larger than about 400 ps. UP and DN overlap for the reset delay in every cycle, so timing the full width of UP or DN would mostly measure the reset delay. Instead, an XNOR of UP and DN goes low only while exactly one of them is high, which lasts for the phase error alone. That low pulse discharges an RC node (slow) through a res_xhigh_po resistor into an nfet gate capacitor. A skewed NOR sets wide when slow has fallen to roughly vdd - |Vtp| while the pulse is still there.

wide sets a NOR latch (flag). On the falling edge of ref, two static master-slave flip-flops shift the flag (first, then second), and a short clear pulse then resets the flag. lockwin is the OR of first and second, so it is high when either of the last two reference cycles had a wide error. It changes only just after the falling edge of ref, and it is stable for the logic, which samples it at reference/2 up to about 2 ns after the rising edge. A wide pulse that straddles the falling edge of ref (errors near 4 ns) is counted one cycle later, which only happens far from lock.

## Ports

| Port | Direction | Function |
|---|---|---|
| ref | input | buffered reference from refbuf |
| fb | input | tap32 from the divider |
| hold | input | 1 keeps both flip-flops reset |
| up, upb | output | UP and its complement, to the pump switches |
| dn, dnb | output | DN and its complement, to the pump switches |
| lockwin | output | 1 when either of the last two cycles had an error above the threshold |
| vdd, vss | supply | |

The flip-flop nodes inside the block, for an initial condition from a parent deck:

| Node | State with ref and fb low, between pulses |
|---|---|
| up_arm, dn_arm | vdd (armed) |
| up_b, dn_b | vdd |
| up_int, dn_int | 0 |
| flag, first, second | 0 |

## Results

Testbench benches/blocks/pfd.sp on the schematic, run through `signoff sim` at each corner. ref and fb come from pulse sources with 50 ps edges through 100 ohm. Each output carries an nfet and a pfet gate load of about 30 fF with 5 fF of wire, and lockwin drives a minimum inverter with 10 fF of wire. lockwin is sampled 1.5 ns after each rising ref edge from the fourth edge on, 14 samples per case. The threshold comes from two ramps that move fb by 25 ps per cycle, so it is resolved to 25 ps.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| up_width_ps (0 ps error) | 234.7 | 312.9 | 189.7 |
| dn_width_ps (0 ps error) | 234.8 | 313.1 | 189.7 |
| reset_delay_ps | 225.5 | 299.8 | 182.3 |
| complement_skew_ps | 7.2 | 13.4 | 8.3 |
| hold_pulses | 0 | 0 | 0 |
| lockwin_miss_lead (fb 1 ns early) | 0 | 0 | 0 |
| lockwin_miss_lag (fb 1 ns late) | 0 | 0 | 0 |
| lockwin_false_300 (both signs) | 0 | 0 | 0 |
| threshold_ps | 420 | 495 | 332.5 |
| threshold_lag_ps | 432.5 | 507.5 | 332.5 |
| threshold_lead_ps | 407.5 | 482.5 | 332.5 |

The threshold spreads from 332.5 ps to 507.5 ps, which is -21% and +21% about the tt mean of 420 ps. The margin against a 300 ps error is smallest at ff_cold, where the threshold is 332.5 ps.

## Design failures

- The first reset path had two weak inverters loaded with MIM capacitors, and the reset delay came out at 680 ps at tt. Without the capacitors it was still 300 ps. We removed the delay stages, because the flip-flop path alone gives 225 ps at tt and 182 ps at ff_cold, long enough for the switch gates to settle.
- The first drivers had up rising 23 ps after upb fell. We shrank the pass gate and enlarged the predriver, which brought the skew to 7 ps at tt.
- The first lock window timed OR(UP, DN), whose width includes the reset delay, so a 300 ps error already read as about 535 ps. It now times XNOR(UP, DN), the part of the pulse that is not cancelled.
- The first RC used res_high_po with a MIM capacitor and a balanced NOR. At ff_cold the threshold fell to 282.5 ps and lockwin_false_300 counted 28 of 28 samples. Both passives move in the same direction with the corners, and we measured their product at 0.74 of tt at ff_cold and 1.34 of tt at ss_hot. The fix has two parts. The capacitor is now an nfet gate, which moves by about 1% over the corners. The detector trips near vdd - |Vtp|, which is a larger fraction of vdd at ss_hot and a smaller one at ff_cold, so it works against the resistor spread.

## Notes for the parent decks

- up_b, dn_b, up_arm and dn_arm are dynamic for up to half a reference period. They hold at 125 MHz, but a reference that stops leaves them to leakage.
- In a scratch deck with ideal 30 fF loads, ngspice stopped twice with "timestep too small" at a falling ref edge, with two of the earlier lock window sizings (ff_cold and tt). The same deck ran through with the final sizing at tt and ss_hot, and the testbench has not shown it at any corner. A parent deck that meets it should look at this block first.
- The kit's res_high_po measured about 350 ohm per square here (4.9 kohm for w = 0.35 um, l = 4 um at tt), and res_xhigh_po about 2 kohm per square.
