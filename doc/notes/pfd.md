# Phase-frequency detector (pfd)

## Design

The detector is the usual tristate PFD on rising edges. Each side is a dynamic flip-flop with its data input tied high. A precharged node (up_arm, dn_arm) is set while the clock is low, the rising clock edge then discharges up_b or dn_b, and an inverter gives the internal UP or DN (up_int, dn_int). A NAND of up_int and dn_int feeds a second NAND with the inverted hold, whose output clears both arm nodes. No delay stages were needed, because the path through both NANDs and a flip-flop already gives a reset delay of 416 ps at tt. Both outputs therefore pulse at zero phase error, and there is no dead zone. hold = 1 drives the reset directly, so no pulse can start.

Each output pair is driven through a predriver and an output inverter on the true side, and through an always-on pass gate and an output inverter on the complement side. The output inverters (n 4 µm, p 8 µm) drive six pump switch gates and 10 fF of wire, and the int inverters (n 2 µm, p 4 µm) give the pass gates a sharp edge. The pass gates set the complement's timing against the predriver. They are sized separately on the two sides, because UP and UPB carry one nfet and five pfet switch gates while DN and DNB carry the reverse, and with them every output crosses its complement within 3.8 ps at every corner. fb sees a dummy inverter equal to the capture clock inverter on ref, so both inputs carry the same load.

The pump switches do not steer at the crossing. The common node of each switch pair sits close to the pump output, so a switch turns off as soon as its gate leaves the rail, and the slices steer near the rails. The complement edges come through the pass gates and leave the rail earlier than the true edges, so the main slice sank longer than it sourced. In the pump bench, with the reference buffer and the divider's output stage in front of the detector, the static phase error was 35.1 ps at ss_hot with the fb edge leading. A gate capacitor on dn_arm (0.6/1 µm) slows the disarm on the fb side, so DN ends later than UP by 20 to 40 ps (dn_width_ps against up_width_ps below). It was sized in the pump bench at ss_hot and tt, and the offset it leaves is given in the pump note.

The flip-flop devices that set the start and end of UP and DN (series clock pair, disarm device, clear device) have four times the area of a minimum device at the same W/L, because their thresholds move the pulse ends. The disarm device at 0.5/0.15 µm had a threshold sigma of 44 mV and was the largest term in the worst mismatch sample.

The block has 120 transistors, two of them nfets used as capacitors, and one resistor.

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

The testbench is benches/blocks/pfd.sp on the schematic, run as `signoff sim signoff/swavelo.toml pfd_bench --corner CORNER --samples 0 -j 1`. ref and fb come from pulse sources with 50 ps edges through 100 ohm. The cases that give the pulse widths and the output skew (zero error, fb 1 ns late, fb 1 ns early) drive six real pump slices, biased by cp_bias at code 4 with their outputs and dump held at VCM, plus 10 fF of wire on every output. The other cases carry the same switch gate area as lumped gates. lockwin drives a minimum inverter with 10 fF of wire. hold is released at 0.5 ns, before the first edge, and every edge is taken in the cycle of the fourth reference edge. lockwin is sampled 1.5 ns after each rising ref edge from the fourth to the tenth edge, 7 samples per case. The threshold comes from ramps that move fb by 25 ps per cycle, so it is resolved to 25 ps. Each sign has two ramps, one from 220 ps and one from 395 ps of error, which are read as one ramp from 270 to 595 ps.

The testbench runs 76 ns with steps of up to 100 ps. A PWL source on a node of its own has a corner every 10 ps from 25 ns to 27.8 ns, which holds the step to 10 ps over every edge that sets the widths and the crossings. The skew needs that grid (see Design failures). The lock window needs nine cycles for seven samples a case, and the ramps are split in two for each sign to fit in the same nine cycles.

up_skew_ps and dn_skew_ps are the largest distance between the mid-supply crossings of an output and its complement, over the rising and the falling edge of the zero, lag and lead cases. complement_skew_ps is the larger of the two.

| pfd_bench, schematic | tt | ff_cold |
|---|---|---|
| up_width_ps (0 ps error) | 397.73 | 312.19 |
| dn_width_ps (0 ps error) | 424.53 | 332.91 |
| reset_delay_ps | 415.92 | 327.06 |
| up_skew_ps | 3.65 | 3.42 |
| dn_skew_ps | 3.22 | 2.66 |
| complement_skew_ps | 3.65 | 3.42 |
| hold_pulses | 0 | 0 |
| lockwin_miss_lead, lockwin_miss_lag, lockwin_false_300 | 0, 0, 0 | 0, 0, 0 |
| threshold_lag_ps | 432.5 | 332.5 |
| threshold_lead_ps | 432.5 | 332.5 |
| CPU (minutes) | 3.0 | 3.7 |

A second run at tt printed the same figures and took 3.4 minutes, so the CPU figures carry about 15% of load noise (machine loaded to about 11 on 8 cores).

The present testbench has not been run at ss_hot. The earlier testbench (140 ns at a 10 ps step with one ramp a sign and 14 lockwin samples a case, 7.7 to 9.7 minutes of CPU a run) read at the three corners:

| pfd_bench, earlier testbench, schematic | tt | ss_hot | ff_cold |
|---|---|---|---|
| up_width_ps (0 ps error) | 397.7 | 505.7 | 312.3 |
| dn_width_ps (0 ps error) | 424.5 | 543.4 | 332.9 |
| reset_delay_ps | 416.1 | 530.8 | 327.3 |
| up_skew_ps | 3.65 | 1.18 | 3.78 |
| dn_skew_ps | 3.03 | 2.87 | 3.23 |
| complement_skew_ps | 3.65 | 2.87 | 3.78 |
| hold_pulses | 0 | 0 | 0 |
| lockwin_miss_lead (fb 1 ns early) | 0 | 0 | 0 |
| lockwin_miss_lag (fb 1 ns late) | 0 | 0 | 0 |
| lockwin_false_300 (both signs) | 0 | 0 | 0 |
| threshold_ps | 432.5 | 507.5 | 345 |
| threshold_lag_ps | 432.5 | 507.5 | 357.5 |
| threshold_lead_ps | 432.5 | 507.5 | 332.5 |

The threshold spreads from 332.5 ps to 507.5 ps. The margin against a 300 ps error is smallest at ff_cold, where the lead threshold is 332.5 ps. The skews moved by up to 0.57 ps at ff_cold (0.36 ps on the row figure, which keeps 1.6 ps of margin). A 5 ps grid at ff_cold read 3.44 ps and a 10 ps grid from 17 ns read 3.41 ps, so the present reading does not depend on its grid. The earlier testbench took 10 ps steps through the whole run, and no finer reference run was made to tell which reading is nearer. At ff_cold the lag ramp turned wide one step earlier (at 345 ps rather than 370 ps of error). The low ramp is the same stimulus as the old ramp up to that step, so the decision that close to the threshold follows the time step, and the lock window rows at 300 ps and 1 ns do not see it.

## Design failures

- **Reset delay of 680 ps.** The first reset path had two weak inverters loaded with MIM capacitors, and the reset delay came out at 680 ps at tt. Without the capacitors it was still 300 ps. We removed the delay stages, because the flip-flop path alone gives 225 ps at tt and 182 ps at ff_cold, long enough for the switch gates to settle.
- **Output skew of 23 ps.** The first drivers had up rising 23 ps after upb fell. We shrank the pass gate and enlarged the predriver, which brought the skew to 7 ps at tt.
- **Skew under the real loads.** With the real loads of six slices the second drivers showed 9 ps at tt and 13 ps at ss_hot between an output and its complement, and the pass gate path drifted by 17 ps against the predriver between ss_hot and ff_cold. A cross-coupled inverter pair on the outputs (n 0.8 µm, p 3.5 µm) held every crossing within 4.8 ps, but it delays whichever output is rising, so the pump saw the complement leave the rail earlier than the true output. The static phase error of the pump bench then rose from 29.0 ps to 41.9 ps at ss_hot. We removed the pair, doubled the drivers, which halves the drift, and tuned the pass gates for each side.
- **Static error from steering near the rails.** Aligning the crossings did not remove the static phase error, because the switches steer near the rails. With the doubled drivers and new pump sizes the pump bench still read 35.1 ps at ss_hot. The dn_arm capacitor above takes out that offset.
- **dn_arm capacitor against the top's edges.** The dn_arm capacitor was sized in the pump bench, whose reference and fb edges at the detector (62 and 117 ps from 20 to 80% at tt) are slower than the top's (32 and 36 ps with the tap32 driver). In the top the main slice then balances 12.6 ps late at tt, 22.6 ps at ss_hot and 6.0 ps at ff_cold (loop note, static phase error). A smaller capacitor moves every corner toward zero, but 20% less area (0.6/0.8 µm) moved the pump bench's worst ss_hot mismatch sample from -32.3 to -41.5 ps against the 40 ps row. Disarm devices four times larger again (2/0.6 µm on both sides) brought the sample only to -42.5 ps with half the capacitor. The capacitor stays at 0.6/1 µm, and the tap32 driver was slowed instead (divider and loop notes).
- **Mismatch of the disarm device.** In the mismatch sample with the largest error (ss_hot, sample 8) the fb side disarm device sat 128 mV (2.9 sigma) below its nominal threshold. We gave the clock pairs, the disarm and the clear devices four times their area.
- **Testbench read from time zero.** With the larger drivers the operating point at time zero left UP or DN high. The block testbench counted edges from time zero, so its widths came out negative, and the lag and lead cases settled on the opposite reading (a 1 ns lag read as a 7 ns lead), which the lock window rows could not tell apart. The testbench now releases hold at 0.5 ns and takes every edge after 24.5 ns.
- **Lock window timing the reset delay.** The first lock window timed OR(UP, DN), whose width includes the reset delay, so a 300 ps error already read as about 535 ps. It now times XNOR(UP, DN), the part of the pulse that is not cancelled.
- **Testbench skew without a grid.** With a 50 or 100 ps step limit and no grid, complement_skew_ps read 4.96 and 9.94 ps at tt against 3.65 ps, because the crossings were interpolated over too few points. The testbench now holds a 10 ps grid over the edges. A 200 ps step limit was no cheaper.
- **Lock window RC spread.** The first RC used res_high_po with a MIM capacitor and a balanced NOR. At ff_cold the threshold fell to 282.5 ps and lockwin_false_300 counted 28 of 28 samples. Both passives move in the same direction with the corners, and we measured their product at 0.74 of tt at ff_cold and 1.34 of tt at ss_hot. The fix has two parts. The capacitor is now an nfet gate, which moves by about 1% over the corners. The detector trips near vdd - |Vtp|, which is a larger fraction of vdd at ss_hot and a smaller one at ff_cold, so it works against the resistor spread.

## Open issues

- The flip-flop devices at four times the area load the arm nodes, and the reset delay grew from 225 to 416 ps at tt and from 300 to 531 ps at ss_hot. The plan asks for about 250 ps. A wider disarm device would bring it back, but the dn_arm capacitor would then have to be sized again in the pump bench at every corner and the mismatch row run again, which was not done.
- The spur and loop benches have not been run with this detector.

## Notes for the parent decks

- The operating point at time zero can leave UP or DN high, and with steady inputs the detector then keeps the opposite reading of the phase (a 1 ns lag read as a 7 ns lead). Every parent deck should start with hold high and release it before the first edge, as the logic does. The block testbench releases hold at 0.5 ns.
- up_b, dn_b, up_arm and dn_arm are dynamic for up to half a reference period. They hold at 125 MHz, but a reference that stops leaves them to leakage.
- In a scratch deck with ideal 30 fF loads, ngspice stopped twice with "timestep too small" at a falling ref edge, with two of the earlier lock window sizings (ff_cold and tt). The same deck ran through with the final sizing at tt and ss_hot, and the testbench has not shown it at any corner. A parent deck that meets it should look at this block first.
- The kit's res_high_po measured about 350 ohm per square here (4.9 kohm for w = 0.35 um, l = 4 um at tt), and res_xhigh_po about 2 kohm per square.
