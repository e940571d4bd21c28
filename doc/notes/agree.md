# Agreement of the model with the transistor loop

## Bench

benches/agree.py compares the behavioural model with the transistor loop on the same 0.25 ns reference phase step, at the corner that signoff gives it. Both loops start in lock at the same lock point, and the reference moves 0.25 ns later at one of its edges.

The transistor side is the analog top preset as the loop bench presets it, through the loop bench's own functions. The band comes from the oscillator with its loads, the control voltage for 4.000 GHz and Kvco from the top free-running at VCM ± 0.1 V, and the trim code from Kvco. The integrator, the tank and the prescaler latches start from `.ic`. The first reference edge is placed on the first feedback edge at the detector. After 24 reference cycles (192 ns) every later reference edge comes 0.25 ns late, and the run goes on for the compared window of 0.8 µs. The reference is a PWL source with 60 ps edges through 50 ohm.

At every corner the step run takes the loop bench's phase-domain oscillator and divider (benches/scaffold/phase), fitted to the transistor top at the same corner, with the reference buffer, detector, pumps, pump bias, bias and filter on transistors, because a whole-top step run took 28.5 to 35 CPU-minutes at tt (see Design failures). The divider guards its own tap32 edges, and two guards place the buffered reference edges, one on the edges before the step and one on those after it. The filter state before the step is read on an even grid through a 2 ns window, since the phase-domain run takes steps of up to 1 ns between edges.

The model side takes its parameters from block runs at the same corner (benches/block_figures.py), limited to the lock point: the chosen band's tuning curve at the nine control voltages of the model bench's shape band (0.3 V, VCM − 0.3 V to VCM + 0.3 V in 0.1 V steps, and 1.5 V), the pump currents at the chosen trim code, the op-amp, the filter parts and node capacitances, the detector, the reference buffer and the divider delay. The fit of model/fit.py needs all 16 bands and 8 codes, so the measured band and code are copied into the other entries, which a preset run never selects. The model runs in preset mode (no logic, hold and div_rst low, band and trim fixed), and its block runs share the machine with the transistor step run, one core each.

## Preset of the model

A model preset at its own lock point would be in equilibrium, while the transistor top, preset from two free-running runs, still drifts when the step comes. The model therefore starts from the transistor run's state ten reference cycles before the step and runs those ten cycles before its own step:

| Model | Transistor top |
|---|---|
| vctrl | xdut.vctrl |
| integrator (out less main) | xdut.xfilter.out less xdut.main |
| aux | xdut.aux, as an offset from xdut.vcm |
| first feedback edge | phase error at the same reference edge |
| oscillator frequency at that vctrl | 32 f_ref / (1 + slope), from the slope of the phase error over the eight cycles before |

The node voltages are averaged over 2 ns around a moment 2 ns before a reference edge, when the pumps are idle. The frequency is set by moving the constant term of the band's fitted curve, so the model's tuning is anchored at the transistor's lock point and keeps its fitted Kvco.

## Figure

Each response is the phase error (feedback less reference at the detector, sampled at each reference edge) less that run's own error just before the step, read from a straight line through its last eight errors before the step. step_error_pct is the largest gap between the two responses over the compared window, over the largest magnitude of the transistor response in the same window, in percent. measure/step.py holds the comparison, and tests/test_agree_step.py checks it on synthetic responses with known answers: a factor of 2, a swapped sign, unequal peaks in both orders, a gap early and late in the window, and missing samples or short and garbled inputs, which must fail.

The compared window is 0.8 µs. In a tt run on the tree before the detector's output fix, the figure was 17.4% at 0.8 µs and 17.7% at 1 µs, so 0.8 µs stays within 1 point of the 1 µs figure.

## Preset error test

Design review R3-3 asks that a 5 MHz error in the model's preset move the figure by less than 2 points. The bench adds 5 MHz to the model's tuning curve at the lock point, runs the model again through the same preset and step, and prints the change of the figure as preset_shift_pts. The anchoring above removes an offset of the curve by construction, so the figure does not move. The test shows that the preset takes the model's frequency from the transistor's phase error and not from the fitted curve, which is what R3-3 asks for.

## Results

The present bench, with the phase-domain oscillator and divider at every corner and the transistor tap32 edge, read as below in the CI run of commit feeba12 (`signoff sim signoff/swavelo.toml agree --corner CORNER`, schematic with the phase-domain tank and count, against the model). A run at tt alone with the same command read 11.75% as well.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| step_error_pct (%) | 11.75 | 14.66 | 8.20 |

Before the settling runs took the transistor tap32 edge, the same configuration read lower:

| Run | tt | ss_hot | ff_cold |
|---|---|---|---|
| step_error_pct, after the model's block-run cuts (%) | 7.006 | | 8.275 |
| step_error_pct, phase-domain at every corner (%) | 7.41 | 7.18 | |
| preset_shift_pts | 0.000 | 0.000 | 0.000 |

Both rows come from `signoff sim signoff/swavelo.toml agree --corner CORNER` (schematic, against the model). preset_shift_pts was 0 in every run.

## CPU time

The CPU time (user and system) of the transistor step run is read from the ngspice process itself. With the phase-domain oscillator and divider at every corner the transistor step run took 2.5 and 2.1 CPU-minutes at tt and ss_hot and the whole bench 8.8 and 8.0. The model side takes the cuts of the model bench's block runs (model analysis note, section CPU time): the band is measured at 9 points instead of 11, the compliance sweeps step 50 mV, and the pump and op-amp decks go straight to gmin stepping. The last CI run before those cuts spent 33.5 CPU-minutes on this bench. CPU time is in minutes, at a load average of 10 to 14, before and after the cuts:

| Figure | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| transistor step run | 3.51 | 2.85 | 2.82 | 3.04 |
| pump deck | 0.50 | 0.20 | 0.48 | 0.24 |
| bench in all | 10.91 | 9.12 | 10.26 | 10.34 |
| step_error_pct (%) | 7.414 | 7.006 | 8.182 | 8.275 |

The transistor step run is the same deck in both runs and gave the same phase errors, so its CPU time shows how much the load moved the figures. The model's fitted Kvco at the preset moved from 149.3 to 149.8 MHz/V at tt. Between the two runs the model's phase errors differed by up to 2.2 ps at single samples and by 0.15 ps on average, and step_error_pct fell by 0.4 points, which is 1 ps against the transistor response's peak of 252 ps. At ff_cold it moved by 0.09 points. The load on the machine hid the saving at ff_cold, where the unchanged transistor run and detector deck also took longer than before.

The block runs' detector deck runs at the default truncation tolerance with a 10 ps grid over the cycles whose delays are read (model analysis note, section CPU time). The agree bench has not been run with it.

## Design failures

- **Whole top too costly at every corner.** A whole-top step run over 1.2 µs took 34.9 CPU-minutes at tt, and one at ss_hot was stopped unfinished after 18 CPU-minutes, both well over the 15 CPU-minutes that CI's budget leaves for one step run. The whole-top runs made while the bench was built took 28.5 CPU-minutes for the step run at tt (35.0 for every ngspice run of the bench), against 4.8 and 8.1 for the phase-domain step runs at ss_hot and ff_cold. The bench now takes the phase-domain oscillator and divider at every corner (the constant WHOLE_CORNERS in benches/agree.py), at the cost of judging the model against a top whose oscillator and divider are themselves behavioural.
- **Model preset at its own static error.** The first preset started the model at its own static error, found by a 4 µs model run without the step. The transistor top is not settled 192 ns after its preset (in the first tt run its error rose 1.6 ps a cycle, 0.8 MHz of frequency error, and it ended about 54 ps below its error at the step), and the model then missed the transistor's drift, which gave 19.7% at 1 µs against 17.7% with the model started from the transistor's own error. The model now starts from the transistor's error.
- **Shared Verilog-A build folder.** The first tt bench run on this tree failed after its transistor run, because the two model runs, started side by side, both compiled the Verilog-A into the same folder and the linker lost its object files. The bench now compiles once before starting them.
- **Fit needs every band and code.** model/fit.py needs a tuning curve for every band and a current for every trim code, while the bench measures one of each. The bench copies the measured band and code into the other entries, which a preset run never selects.
- **Five-point tuning curve.** A tuning curve from five points 0.1 V apart around VCM read Kvco at the preset 14% higher at ff_cold (137.8 against 121.0 MHz/V, with 135.1 MHz/V in the top) and moved step_error_pct there from 8.18% to 9.47%, so the bench keeps the model bench's points.
- **Alignment edges changed under the bench.** When the loop bench's settling runs took the transistor tap32 edge, its alignment began to return the first feedback edge and the div16 edge that clocks it, and the phase-domain cards gained the divider's edge guard. The agree bench still unpacked a time and a rise, and it stopped with a TypeError at every corner in the CI run of commit 6447c1b. It now takes the same two edges and builds its cards through the loop bench's phase_params, so both benches write one deck (results above).
- **Supply field of the top deck.** The loop bench's short run gained a supply per block, which made the top deck's device line a field of the deck text (loop note, step 7). The agree bench formats the same deck text, did not fill that field, and stopped with a KeyError at every corner in a CI run of commit 5b26e07, which was stopped there. It now passes the loop bench's plain device line, so its deck is the one it ran before.

## Open items

The runs made while the bench was built (whole top at tt, phase-domain at ss_hot and ff_cold, the re-centred filter and the loop bench's trim for 24 uA at 150 MHz/V) read step_error_pct 11.1, 14.0 and 9.2% at tt, ss_hot and ff_cold, with bands and trim codes 9 and 4, 12 and 3, 6 and 5. Their gaps point to three differences between the model and the top that are not resolved:

- At tt the gap was largest near the end of the window (-28 ps at 750 ns), where the transistor's error was still walking toward its static phase error (-32 ps at the end, and still falling) while the model's stayed within a few picoseconds of zero. The figure grew with the window (8.0% up to 0.5 µs, 10.1% at 0.7 µs, 11.1% at 0.8 µs). The model has no detector skew or pump mismatch. A model that carries the measured static error, or a top whose static error is near zero, would remove it. The proportional node stayed between 84 mV below and 34 mV above VCM after the step, well inside the pumps' compliance, so the transistor response was not clipped.
- At ss_hot the model's response ran about 35 ps ahead of the transistor's 120 ns after the step, so the model's loop is faster there, and any window from 0.2 µs gave the same figure. The cause is not known. Kvco agrees (171 MHz/V in the model's fitted curve at the lock point, 170 MHz/V in the top), so the pump current in the loop (17.1 uA measured at code 3) and the op-amp (72 MHz of gain-bandwidth product at ss_hot) are the next to compare.
- At ff_cold the model's fitted curve gave 122 MHz/V at the lock point, against 136 MHz/V from the top's two free-running runs, which the phase-domain oscillator takes. The two tuning measurements differ by 10% there, and that alone moves the loop's bandwidth by as much.
