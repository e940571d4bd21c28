# Behavioural scaffold loop

The scaffold closes the Swavelo loop on behavioural stand-ins before the transistor blocks are ready. Every file in benches/scaffold/ holds one subcircuit with exactly the name and ports of its transistor counterpart, so a deck can take each block from blocks/ or from the scaffold. The stand-ins use B-sources, XSPICE digital models and switches, which are allowed here and never in blocks/.

## Stand-ins

| Block | Model |
|---|---|
| refbuf | tanh shaper, out held low by pd, ref_clk free running, 500 ohm and 40 fF at each output |
| pfd | XSPICE flip-flops with a 250 ps reset path, hold in the reset, lockwin from a delayed copy of UP and DN |
| cp | switched currents with 0.25 V of soft compliance at each rail, unused current steered to dump |
| cp_bias | trim 0.70 x 1.104^code on the 20 uA input, bias voltages carrying the current, dump held at vcm |
| opamp | one transconductance stage, gain 3000, 0.4 mA slew limit, soft rails 0.3 V inside the supplies |
| loop_filter | the architecture topology with ideal R1, C1, C2, R4, C4 and a switch across C2 |
| oscillator | excess phase integrator, band step 1%, band 8 at 4.000 GHz at vctrl = 0.9 V, 100 MHz/V with a tanh reach of 60 MHz, 0.5 V sine on each side |
| divider | XSPICE toggle chain, SCL stage free running, TSPC stages set high by rst, tap32 first rising 32 input cycles after release |
| outbuf | static 4:1 mux on shaped inputs, en and pd gate the output, 50 ohm driver |
| bias | 20 uA ideal sources into each ibias pin, vcm = vdd/2 through 10 ohm |

Some limits of the stand-ins should be kept in mind:

- The behavioural cp_bias encodes the pump current as 48 uA per volt on vbn (and below vdd on vbp). These are not real gate voltages, so cp and cp_bias must be swapped together.
- The oscillator stand-in replaces coil, vco_core, varactor and cap_bank at once, and the divider stand-in replaces scl_div2 and the five tspc_div2 stages. They are swapped as whole units. (The phase-domain divider below keeps the last two TSPC stages on transistors.)
- The XSPICE bridges sample at the simulator's time points, so every PFD and divider edge carries up to one time step (5 ps at most) of quantization. This sets the residual error of about 1 ps seen in lock.
- The mux select is static, so the glitch-free switching of the real outbuf is not modelled.

## Phase-domain oscillator and divider

benches/scaffold/phase/ holds a second oscillator, divider and outbuf, with the same names and ports as the transistor blocks, for settling runs that must be short. They carry the tank's phase instead of its 4 GHz waveform, so the simulator steps at the pace of the detector and pumps and not of the tank. The loop bench uses them in its settling runs at every corner (see the loop note).

| Block | Files | Model |
|---|---|---|
| oscillator | oscillator.spice | integrates phase_kvco·(vctrl − phase_vlock) into the excess phase over phase_f0, in tank cycles, and puts it on tank node a (b at vss), with phase_cvar from vctrl to vss for the varactor |
| divider | divider_guarded.spice, divider.va | div16 is a tanh-shaped square wave of the count phase_count0 + phase_f0·t/32 + (excess phase)/32, rising at whole and half counts with an edge set by phase_edge, held high by rst and up to count 0.125 after it, with an edge guard on the time step. div16 clocks divider_output (blocks/divider_output.spice, the transistor /32 and /64 stages and tap32 driver with their wire loads), which makes tap32 and tap64 |
| outbuf | outbuf.spice | loads only, output held low |

The detector therefore sees the transistor tap32 edge, with the driver's own shape and the load of the /64 stage on div32, and only the count up to div16 is phase-domain. The first transistor /32 stage sees two div16 rises after release, as in the top, and tap32 first rises after the one at count 1. The /64 stage alternates its state, and with it the load on div32, so tap32 comes 2.7 to 4.4 ps later on every other cycle. The whole transistor top shows the same alternation, and the old stand-in, whose tap32 came from the count alone, did not.

The settling run also holds a reference edge guard (reference_guard.va), which has a single terminal and contributes no current. The bench compiles both Verilog-A files with OpenVAF into its run folder and loads them with pre_osdi. The deck includes blocks/divider_output.spice and not blocks/divider.spice, so the stand-in is the only divider.

With phase_kvco = 0 the same deck opens the loop. The tank stays at phase_f0, tap32 keeps a fixed distance from the reference, and the detector, pumps and filter run at a phase error that the reference sets. The loop bench uses this for the lock point of its settling preset (loop note).

The parameters are global and the bench sets them from its own runs at the corner:

| Parameter | Source |
|---|---|
| phase_f0 | 4.000 GHz |
| phase_kvco, phase_vlock | Kvco and the vctrl for 4.000 GHz from the two free-running runs of the transistor top |
| phase_cvar | AC run of the transistor varactor at phase_vlock, with its tank nodes at the running common mode |
| phase_count0 | the div16 rise in the transistor top's alignment run that clocks the first tap32 rise after release, which then falls at count 1 |
| phase_edge | the 20 to 80% rise time of that div16 edge |
| phase_before, phase_after | 1.5 div16 rise times, and the time from the div16 edge to the tap32 edge at the detector plus two tap32 rise times |
| phase_fine, phase_coarse | a sixth of the tap32 rise at the detector, and the whole rise |
| phase_window | 1.2 times the run's largest step, beyond which the guards stay quiet |

### Edge guards

A settling run allows a 1 ns step, and the guards cut it around the edges that the detector sees and the ends of the pump pulses:

- The divider knows its count, so it predicts each div16 edge, and every div16 edge lies at a quarter count. Away from an edge it limits the step to reach the start of the edge's zone at a count rate 5% above phase_f0/32, which the loop never reaches. The zone runs from phase_before ahead of the div16 mid-edge to phase_after behind it, through the transistor stage and driver to the end of the tap32 edge. Around the div16 rises at whole counts, which make tap32 rise, it steps at phase_fine, and around the other div16 edges at phase_coarse, since the detector ignores the falling tap32 edge. tap64 edges come from the same div32 edges, inside these zones.
- The buffered reference edge reaches the detector one buffer delay after the source's edge, where the source gives no breakpoint. reference_guard.va takes the source's first mid-edge, the period and the refdelay run's delay, and steps at 4 ps within ±60 ps of each predicted rising edge at the detector.
- The pump pulses end a reset delay after the later of the two edges. A second reference guard in the loop bench's settling and open-loop runs steps at 15 ps from each predicted reference edge at the detector to 1.2 ns after it (loop note).

The rest of the detector's and pumps' switching is left to the truncation error control, and the source's corners are breakpoints.

### Guarded deck against a 20 ps step

We compared the guarded deck with the B-source divider of the first settling runs, which needed a 20 ps largest step everywhere. Both ran the ss_hot settling decks of a loop bench run (band 12, trim code 3, the schematic netlist of that run), changing only the divider, the guard and the step. The B-source figures come from the bench run itself, and the guarded ones from the same decks run apart, both on the shared machine at a load of 13 to 16.

| Figure | B-source divider, 20 ps step, early / late | Guarded divider, 1 ns step, early / late |
|---|---|---|
| start error (ps) | 567.88 / 632.13 | 568.93 / 631.07 |
| worst error over the last 32 cycles (ps) | 48.59 / 45.83 | 47.49 / 45.60 |
| static error (ps, signed) | -48.25 / -45.21 | -47.43 / -44.42 |
| settling within 50 ps (us) | 1.464 / 0.416 | 1.328 / 0.400 |
| proportional node above VCM (mV) | 158.8 / 38.1 | 156.6 / 36.2 |
| proportional node below VCM (mV) | 33.6 / 161.3 | 31.8 / 158.7 |
| time points | 103,507 / 103,507 | 29,797 / 29,067 |
| ngspice CPU, user and system (s) | not counted per run | 259 / 255 |

The phase figures agree within 1.1 ps. The settling time of the early start differs by 0.14 us, because its static error lies within 2 ps of the 50 ps band, so the last cycle outside it moves with errors well below a picosecond. Single cycles differ by up to 3.4 ps (early) and 4.5 ps (late) during the overshoot and by 1.2 to 1.5 ps on average in lock.

The old settling runs of the ff_cold bench, where the bench did count each run, took 828 and 797 s of CPU, so the guards make a settling run about three times cheaper. They do not reach 3 minutes, because the detector's and pumps' switching still takes about 120 time points and 520 Newton iterations a reference cycle, which the truncation error control sets. A run with trtol raised from 7 to 14 moved the errors by up to 21 ps, so the tolerance stays at its default.

Over the first 110 ns of the early start, a run with the guards at 1 ps and a 5 ps largest step everywhere served as the reference. The guarded deck stayed within 0.95 ps of it in every cycle and the 20 ps deck within 1.8 ps. The proportional extremes depend on where a time point falls near the end of the first pump pulses, where aux turns sharply. For the early start the 5 ps run gave 159.8 mV above VCM, the 20 ps run 158.8 mV and the guarded run 156.6 mV, so the guarded run reads the extremes about 2 to 3 mV low. That is small against the pumps' compliance, which is what the figure is for.

The pump pulse guard of the settling runs removed the plateaus that the guarded runs showed, and it has not been compared with a 20 ps run. Since the settling runs take the transistor tap32 edge, they have been compared with whole-transistor lock runs instead, and agree within 2 ps at tt and ff_cold for each start (loop note, transistor tap32 edge). The divider guard's step moves the ff_cold figure by about 1 ps (same section).

Note that ngspice keeps the first definition of a subcircuit, so a deck includes these files before $SIGNOFF_NETLIST, whose transistor outbuf is then ignored with a warning. The oscillator is fitted in one band and ignores its band pins. Kvco is the straight line through the two free-running points at VCM ± 0.1 V, and the delay from the tank to div16 is held at its value at 4.000 GHz.

## Loop script

benches/scaffold/loop.py builds the deck from the transistor top (blocks/swavelo_analog.spice), which only connects blocks, and takes every unit named in `--transistor` from blocks/, the rest from the scaffold. The units are refbuf, pfd, cp, cp_bias, opamp, loop_filter, oscillator, divider, outbuf and bias. A transistor oscillator brings in its parent and its four leaves, and a transistor divider its parent with scl_div2 and tspc_div2.

The deck holds the divider with div_rst for the first 10 ns while the oscillator starts, with band 8, trim code 4, select 0 and out_en high. hold is high for the first 100 ps and low from 150 ps, so that the detector starts cleared whatever state the operating point gives its dynamic nodes. The pulse barely touches the preset charge on C2. The integrator is preset by .ic on main and aux (vdd/2), on the op-amp output inside loop_filter (its name is read from the loop_filter file in use) and on vctrl (`--vctrl`, default 0.9 V).

Two units need more than the preset when they are transistors:

- divider: the SCL latches start from `.ic` on xtop.xdiv.xscl (mp and sn at vdd, mn and sp at vdd - 0.5 V). Without it they can sit at their metastable point.
- oscillator: both tank nodes start at 0.75 × vdd/2, and a 1 mA current pulse of 100 ps between them at 10 ps starts the tank. At tt the transistor oscillator locks in band 9, so these runs take `--band 9 --vctrl 0.936 --trim 0`. Its Kvco there is about 155 MHz/V, and trim code 0 (16 uA of main pump) brings the pump current times Kvco back to nominal.

The deck uses KLU. `--solver sparse` selects the default solver for a deck on which KLU stops with a time step too small (see below).

The first reference edge must land 0.6 ns before (`--start early`) or after (`--start late`) the first feedback edge at the PFD inputs. A short probe run finds the first tap32 edge and the refbuf delay, with its own reference edge 12 ns after release, well clear of the first tap32 edge. The main run then places ref_in (125 MHz, 50 ohm, 50 ps edges) from these two times. Both can be given with `--fb-first-ns` and `--refbuf-delay-ps` to skip the probe.

Phase errors are taken at the PFD inputs (the refbuf output and tap32, both at vdd/2) with the measure package. The script prints these figures:

| Figure | Meaning |
|---|---|
| start_phase_error_ps | magnitude of the first error |
| phase_error_ps | largest magnitude over the last 32 reference cycles |
| settle_us | time from the first comparison to the last error outside 50 ps |

The signed start, the last error, vctrl at the end and the ngspice CPU time go to stderr. vctrl at the end is the mean over the last reference cycle, because a transistor tank puts its second harmonic on vctrl through the varactors. The script prints every figure it can measure and then exits non-zero when a run fails or a figure cannot be measured, for example when the last error is still outside 50 ps.

## Results

We ran the all-behavioural loop at tt with the corner header /work/hdr/tt.spice, 3 us of transient and a 5 ps maximum step:

```
python3 benches/scaffold/loop.py --start early
python3 benches/scaffold/loop.py --start late
```

| Start | Signed start error (ps) | phase_error_ps | settle_us | vctrl at the end (V) | ngspice CPU (s) |
|---|---|---|---|---|---|
| early | +599.2 | 0.86 | 0.464 | 0.9000 | 312.8 + 2.9 probe |
| late | -600.1 | 0.71 | 0.456 | 0.9000 | 327.4 + 3.2 probe |

Both starts lock. The error crosses zero after about 0.15 us and overshoots to about 71 ps of the other sign at 0.28 us, then decays with the zero at 0.33 MHz. The two starts mirror each other within 2 ps, which shows that the sign chain and the pump match of the stand-ins are right.

Three more runs, all started early, check the preset, the supply and the first swap:

| Run | phase_error_ps | settle_us | vctrl at the end (V) | ngspice CPU (s) |
|---|---|---|---|---|
| `--band 9 --vctrl 0.4172 --us 1.5` (tt header) | 12.07 | 0.736 | 0.4163 | 149.0 |
| `--header /work/hdr/ss_hot.spice` (3 us) | 0.81 | 0.464 | 0.9000 | 303.3 |
| `--transistor loop_filter --us 1.5` (tt header) | 8.32 | 0.464 | 0.8993 | 165.2 |

With band 9 the lock point sits at 0.42 V, where the tanh reach leaves about 56 MHz/V. The preset held the first feedback edge at the same time as in band 8, and the loop settled, more slowly because of the lower gain. Its 12 ps is the tail of a 1.5 us run, not a static error. The ss_hot header changes only the supply for the stand-ins, so that run checks the vdd scaling and says nothing about the transistor corners. The last run takes blocks/loop_filter.spice (kit passives and hold switch) around the behavioural op-amp. It locks with the same settling time, and its 8 ps is again the tail of a 1.5 us run.

These runs predate the start-up hold pulse and KLU, and their vctrl is the last time point.

## Swap to transistors

We moved the loop to transistors one unit at a time at tt (/work/hdr/tt.spice), each run adding one unit to the run before, with the early start and 0.6 us of transient at a 10 ps maximum step:

```
python3 benches/scaffold/loop.py --start early --us 0.6 --max-step-ps 10 --transistor UNITS
```

The figures come from the schematic for the units on transistors and from the stand-ins for the rest, with the blocks as they stood at the time. The last run has every unit on transistors and adds `--band 9 --vctrl 0.936 --trim 0`. The CPU time is the loop run plus the probe, on a machine shared with other jobs, so it is only a guide. vctrl at the end is the mean over the last reference cycle (for the first four rows and the cp row computed afterwards from the saved waveforms).

| Units on transistors | Start error (ps) | Worst of the last 32 cycles (ps) | settle_us | vctrl at the end (V) | ngspice CPU (s) |
|---|---|---|---|---|---|
| none | 599.5 | 70.23 | 0.488 | 0.8958 | 50 + 3 |
| refbuf | 600.1 | 71.29 | 0.496 | 0.8973 | 78 + 4 |
| + bias | 600.5 | 68.28 | 0.496 | 0.8973 | 127 + 5 |
| + opamp, loop_filter | 600.8 | 73.53 | 0.528 | 0.8954 | 150 + 7 |
| + pfd (`--solver sparse`) | 600.0 | 57.56 | 0.376 | 0.8966 | 469 + 16 |
| + cp, cp_bias | 599.9 | 85.69 | 0.560 | 0.8933 | 481 + 19 |
| + divider | 600.1 | 121.82 | not settled, -81.1 ps at the end | 0.8930 | 424 + 15 |
| + outbuf | 600.3 | 121.97 | not settled, -81.2 ps at the end | 0.8928 | 462 + 17 |
| + oscillator (every unit) | 600.4 | 73.43 | not settled, -53.5 ps at the end | 0.9578 | 495 + 33 |

The loop stayed locked at every swap. In every run the error crossed zero once, between 0.15 and 0.19 us, overshot to the other sign and then decayed, with no cycle slip. A 0.6 us run ends before the overshoot has died away, so its worst error over the last 32 cycles (0.34 to 0.6 us) measures the overshoot, which peaks at 0.26 to 0.35 us, and not a static error. refbuf, bias and the op-amp leave the response of the stand-ins almost unchanged. The transistor refbuf has 169 ps of delay (16 ps for the stand-in), which the probe takes out of the start. The outbuf swap moves the error by less than 0.2 ps.

Two of the decks that had not settled were run again for 1.5 us with the same options:

| Units on transistors | Worst of the last 32 cycles (ps) | settle_us | Last error (ps) | vctrl at the end (V) | ngspice CPU (s) |
|---|---|---|---|---|---|
| every unit but oscillator and outbuf | 40.03 | 0.848 | -36.5 | 0.8998 | 992 + 21 |
| every unit | 39.61 | 0.624 | -37.4 | 0.9599 | 1197 + 24 |

Both settle to a static phase error of about -38 ps at the PFD pins (alternate cycles differ by 2 ps), with the feedback early. With every unit on transistors the loop settles at 0.960 V, 24 mV above the 0.936 V preset, so the preset only approximates the lock point in this deck. Lock runs of the transistor loop should be judged with at least 1.5 us of transient, to avoid reading the static error as a failure.

## Design failures

- **lockwin stand-in raised by the reset pulse.** The first lockwin stand-in compared the full UP or DN width with 400 ps. Because every pulse already carries the 250 ps reset pulse, a steady 300 ps error raised lockwin. The delayed copy is now 650 ps, so lockwin rises at 400 ps of phase error.
- **Repeated time points in wrdata.** The first 3 us runs stopped in the wrdata reader. ngspice prints time with nine significant digits, and two time points less than 1 fs apart came out equal. The reader now merges repeated time points and refuses only time that goes backwards.
- **Reference edge misplaced by the guarded divider.** The first guarded divider guarded only its own edges, and the first error of the ss_hot early start came out 8 ps below the 20 ps run. Between the source's breakpoints the step through the buffered reference edge had grown to about 45 ps, and the linear interpolation of its vdd/2 crossing misplaced it. The reference guard now steps at 4 ps around each buffered reference edge.
- **Guards against the faster detector and pumps.** With the blocks of the loop note's results table (faster detector and pump edits), the guarded tt early run departed from a 20 ps run of the same deck by up to 24.6 ps and ended 14.6 ps more negative (loop note, design failures). The settling runs now carry the pump pulse guard and are checked against whole-transistor lock runs (see Guarded deck against a 20 ps step).
- **KLU stop with the transistor pfd.** With the transistor pfd on the stand-in pumps, ngspice stopped at 169 ns with "timestep too small", reported at an internal source node of an op-amp mirror device. At that time the loop was quiet and near lock (error -6 ps, no edge at the detector). The same deck ran through with the default sparse solver, so we take it as a numerical fault of KLU on this mixed deck. loop.py has `--solver sparse` for such a deck. KLU stays the default because it is much faster on these decks (the sparse run took 469 s of CPU against 150 s for the KLU run with one unit less). The pfd note records a similar stop in scratch decks with earlier sizings of its lock window. It has not been traced further.
- **Static phase error with the transistor divider.** With the transistor divider the overshoot was 122 ps, and the error still -81 ps at 0.6 us, so loop.py could not give settle_us and exited non-zero. From the overshoot on, the error ran about 35 ps more negative than with the stand-in divider (-122 against -86 ps at the peak, -81 against -47 ps at the end). In 1.5 us runs the loop settled to about -38 ps, of which the pump note gives 26 ps for the detector and pumps alone. The other 12 ps or so may come from the slower tap32 edge, 94 ps from 20 to 80% against 18 ps from the stand-in, which the detector answers later than its vdd/2 crossing, where the error is measured. This was not isolated, and the blocks were left unchanged.
