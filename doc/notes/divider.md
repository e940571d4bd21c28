# Divider

The feedback divider is an SCL divide-by-2 (scl_div2) followed by five TSPC divide-by-2 stages (tspc_div2). The SCL output is the 2.0 GHz tap, the first TSPC output is the 1.0 GHz tap, the fourth stage gives tap32 for the PFD through a two-inverter driver, and the fifth gives tap64 for the band search. The parent (divider) connects these leaves, holds the feedback driver and adds wire load estimates.

| Port | Direction | Description |
|---|---|---|
| inp, inn | input | tank, 0.8 to 1.5 V peak differential |
| rst | input | holds the TSPC chain with every output high, never tied to hold |
| clk2g | output | oscillator / 2, CMOS |
| clk1g | output | oscillator / 4, CMOS |
| tap32 | output | oscillator / 32, to the PFD |
| tap64 | output | oscillator / 64, to the logic |
| ibias | input | 20 µA from the bias block |
| pd | input | 1 turns the SCL stage off |

## scl_div2

The two latches are conventional: 1 kΩ res_high_po loads, 8 µm clock, track and hold pairs, and a 0.5 mA tail each, mirrored 50:1 from the 20 µA ibias diode. The single-ended latch swing is about 0.5 V.

The inputs are AC coupled through 200 fF MIM capacitors with 10 kΩ to a bias node. The tank common mode depends on the oscillator tail, the corner and the band, and with the clock pairs on a fixed bias the tails keep their headroom at 1.71 V. The bias is an nfet Vgs plus 20 µA in 20 kΩ, so it tracks the clock pair threshold and leaves about 0.3 V on the tails at every corner. The coupling network adds about 7.8 kΩ differential in parallel with the tank, a few percent of its loss.

Each latch output drives a self-biased inverter (40 kΩ feedback) through a 100 fF MIM capacitor, followed by two inverters. The output stage has its own trip point as its bias, so the duty cycle does not depend on the latch common mode. The nfets of these three inverters are low-Vt (nfet_01v8_lvt), because standard nfets could not follow 2.25 GHz at ss and −40 °C. pd pulls the mirror gate to vss, opens the inverter headers and parks the inverters low, so outp and outn go low. The self-biased inverter is 6/3 µm and the first inverter 4/2 µm, sized for the drawn block's wiring (layout note). Each header is 24 µm, four times the inverter pfet, so that it barely moves the trip point.

The latches are symmetric, so the operating point is their metastable state and a simulation that starts there can sit in it. Every bench sets both latches with `.ic` at time zero. Any deck that contains the SCL (the loop bench too) needs the same, because otherwise the start depends on numerical noise.

## tspc_div2

The stage is the usual positive-edge TSPC flip-flop with its inverting output fed back to its input, followed by two inverters. rst opens the precharge path with a series pfet and pulls the precharged node low, which drives the internal output high through its pull-up whatever the clock does. The stage therefore resets with its clock stopped in either state, which the chain needs, because the stages after the first see a clock held high by the stage before. After rst falls, the first rising clock edge takes out low.

Chained this way, tap32 first rises on the 16th rising clk2g edge after release. That edge comes 30 to 32 oscillator cycles after rst falls, depending on the phase of the free-running SCL, and tap32 follows it by the latency of the chain. At 4 GHz and tt the SCL adds 0.11 ns and the four TSPC stages 0.79 ns. Over the div bench sweep at the three corners the first tap32 rise comes 33 to 38 oscillator rising edges after rst falls, instead of 32, and the loop release has to allow for that latency.

## Feedback driver

The fourth TSPC stage output (div32) clocks the /64 stage directly and drives tap32 through two inverters. The last two stages, the driver and their wire loads form the subcircuit divider_output (blocks/divider_output.spice), which the loop bench's settling runs clock from a phase-domain div16 (loop note). The first inverter (2/1 µm) is a light load beside the /64 clock, and the second drives the 10 fF route estimate of the top, 2 fF inside the divider and the detector's fb input. The second is 1.25/2.5 µm, which gives a 62 to 79 ps rise and sets the loop's static error between ss_hot and ff_cold. The detector's balance point moves by 0.30 to 0.41 ps for every ps of the tap32 rise (see Design failures). With it the loop bench's settling runs gave +6.3 ps at ss_hot and -6.1 ps at ff_cold (loop note, attempt 6). The driver adds two inverter delays to tap32, which the loop bench measures in its align run like any other latency.

## Results

All figures are from the schematic. The div bench drives the chain with 0.4 V peak on each side through 150 Ω, the smallest tank swing, with the bias block supplying ibias. Each output is loaded with a kit inverter of the next block's input size and 10 fF of route. Each frequency is its own run. rst is released at 3 ns, and the run goes on for 112 input cycles at 32 time steps a cycle. A frequency passes when every tap32 period spans 32 input periods and every tap64 period 64, within half an input period, over at least three tap32 periods and one tap64 period after release. Periods are timed from rise to rise and from fall to fall. The two tap64 falls come 35 to 39 and 99 to 103 cycles after release, so one tap64 period fits in the run, where a second tap64 rise would need about 136 cycles.

The sweep runs 3.0, 4.0, 4.8, 5.0 and 5.5 GHz and stops at the first failure, so fmax_ghz is the last frequency before it, at most 5.5. The chain divides over one range of input frequencies and fails only below or above it, so the sweep takes the low end, the oscillator's centre, the 4.8 and 5.0 GHz limits and one point above them. 4.0 GHz also gives release_cycles and divider_ma.

The table comes from `signoff sim signoff/swavelo.toml div --corner CORNER`, adding `--at temp=-40` or `--at temp=125` for the other temperatures, with the feedback driver in place (schematic). The tt runs still had a 4.5 GHz point, which also passed, and their CPU times are the ngspice times of the five kept points, with 12 or more ngspice runs on 8 cores.

| div bench, schematic | tt, 27 °C | tt, −40 °C | tt, 125 °C | ss_hot, −40 °C |
|---|---|---|---|---|
| fmax_ghz | 5.5 | 5.5 | 5.5 | 5.5 |
| release_cycles at 4 GHz | 34 | 34 | 34 | 36 |
| divider_ma at 4 GHz | 1.505 | 1.524 | 1.481 | 1.327 |
| CPU time (min) | 1.60 | 1.63 | 1.61 | 1.06 |

With the present 1.25/2.5 µm output inverter the div bench at ss_hot and its −40 and 125 °C points divides to 5.5 GHz, since the first inverter, which loads div32, is unchanged.

The earlier sweep (3.0, 3.5, 4.0, 4.25, 4.5, 4.8, 5.0, 5.5 and 6.0 GHz, 152 cycles a run at 50 steps a cycle, the same commands) was run with the first driver at tt and ss_hot. Each corner took 13 to 14 minutes of CPU for its three temperatures.

| div bench, first driver | tt, 27 °C | tt, −40 °C | tt, 125 °C | ss_hot, 125 °C | ss_hot, −40 °C |
|---|---|---|---|---|---|
| fmax_ghz | 6.0 | 6.0 | 6.0 | 6.0 | 6.0 |
| release_cycles at 4 GHz | 34 | 34 | 34 | 35 | 36 |
| divider_ma at 4 GHz | 1.506 | 1.525 | 1.482 | 1.267 | 1.329 |

fmax_ghz reads 5.5 in the present sweep where the earlier one read 6.0, because the sweep now ends at 5.5 GHz. Every frequency that both sweeps ran passed in both, with the same release cycles and divider currents within 0.002 mA.

ff_cold was not run again after the driver was added. Before it, with the earlier sweep, the div bench at ff_cold read fmax_ghz 6.0 at −40 and 125 °C, release_cycles 33 at both, and divider_ma 1.823 and 1.795 (5.1 and 3.9 CPU-minutes, on a shared machine with about twice as many ngspice runs as cores).

The leaf benches (schematic) were run with the same cut in steps. tspc_div2 is unchanged, so its figures are from the runs before the cut.

| Leaf bench | tt | ss_hot | ff_cold | ss, −40 °C |
|---|---|---|---|---|
| scl_div2_bench period at 4 GHz (ps) | 500.1 | 500.3 | 500.0 | 500.1 |
| scl_div2_bench period at 5 GHz (ps) | 400.2 | 400.3 | 400.0 | 400.0 |
| scl_div2_bench output swing (V) | 1.89 | 1.79 | 1.97 | 1.81 |
| scl_div2_bench latch swing (mV peak differential) | 496 | 439 | 534 | 506 |
| scl_div2_bench current (mA) | 1.377 | 1.141 | 1.695 | 1.211 |
| scl_div2_bench power-down current (nA) | 1.8 | 24.2 | 0.8 | 0.05 |
| tspc_div2_bench period at 2.5 GHz (ps) | 800 | 800 | 800 | |
| tspc_div2_bench out during reset (V) | 1.799 | 1.709 | 1.890 | |
| tspc_div2_bench first edge after release (ps) | 101 | 136 | 81 | |

The divider current follows the bias block's current, which is VCM over a res_high_po resistor, so it is lowest at ss_hot.

### Bench cost

CI runs the div bench nine times (three corners, each also at −40 and 125 °C). The last CI run before the cut spent 39 CPU-minutes on it, with nine frequencies of 152 cycles at 50 steps a cycle. Every earlier run at the three corners, the six extra temperatures and the three crossings divided at all nine frequencies, so 3.5, 4.25 and 4.5 GHz only repeated the pass of their neighbours, and 6.0 GHz added margin above both rows. The bench now runs five frequencies of 112 cycles at 32 steps, and timing tap64 from fall to fall saves the 40 cycles that a second rise needed. At ss_hot and −40 °C it took 1.06 CPU-minutes against 3.35 for the earlier bench, started together on the same machine.

The coarser step was checked where the chain fails. At ss and −40 °C it divides at 7.0 GHz and fails at 7.25 GHz (no tap32 edge after release) with 50, 32 and 25 steps a cycle, and at tt it still divides at 7.5 GHz with 50 and 32 (112 cycles each).

## Crossings

We ran the two leaf benches once outside CI at four crossings of the corners, all at 1.71 V except the last: ss at −40 °C with res and cap high, ff at 125 °C with res and cap low, ss at 125 °C with res and cap low, and ff at −40 °C and 1.89 V with res and cap high. Both leaves passed everywhere except scl_div2 at 5 GHz in the ss, −40 °C case, where the chain then stopped above 4.25 GHz (see the design failures). With the low-Vt converters the div bench divides up to 6.0 GHz at ss, −40 °C, and at −40 and 125 °C at every corner (table above). The other crossings of benches/crossings.toml were run once with the changed block, with `signoff sim benches/crossings.toml div --corner CORNER`.

| div bench | ff_hot_low (ff, 125 °C, 1.71 V) | ss_passives_low (ss, 125 °C, res and cap low) | ff_passives_high (ff, −40 °C, 1.89 V, res and cap high) |
|---|---|---|---|
| fmax_ghz | 6.0 | 6.0 | 6.0 |
| release_cycles at 4 GHz | 34 | 35 | 33 |
| divider_ma at 4 GHz | 1.558 | 1.515 | 1.493 |
| CPU time (min) | 4.6 | 4.3 | 4.0 |

The large tank swing (0.75 V peak each side) divided correctly at 3.0, 4.5 and 6.0 GHz at ss_hot and ff_cold, from the div bench's decks with the amplitude changed, before the change to low-Vt converters. It has not been rerun.

## Design failures

- **DC-coupled converter.** A DC-coupled converter (source followers into a mirror-loaded pair) was tried first. The followers dropped the 1.55 V latch level to 0.59 V at tt and left the converter tail at 2 mV. We replaced it with the AC-coupled self-biased inverters.
- **res_high_po sheet resistance.** res_high_po measures about 350 Ω/sq in the kit models, not 2 kΩ/sq, so a resistor divider for the clock bias drew 100 µA. The bias is now the Vgs plus IR stack at 20 µA.
- **nfet model stop at ff_cold.** At ff_cold the kit's nfet model stops with "u0 at current temperature is not positive" for w=6 and w=7 with nf=2 at l=0.15, and for w=6 with nf=3 at l=0.5. The latch pairs use w=8 with nf=2.
- **Metastable latches.** At ss_hot the latches stayed at their metastable point with a 5 µm hold pair. We widened the hold pair to 8 µm and set both latches at time zero in every bench. With only the master set, the AC-coupled output stage needed up to 4 ns to settle after the kick.
- **clk2g short at 6 GHz.** At ss_hot and 6 GHz the first TSPC stage stopped because clk2g reached only 1.17 V. Doubling the self-biased inverter (3 µm pfet, 1.5 µm nfet) and the coupling capacitor (100 fF) moved the ss_hot limit from 5.75 GHz to beyond 6.0 GHz for 0.03 mA.
- **Slow converters at ss, −40 °C.** At ss, −40 °C and 1.71 V the chain divided up to 4.25 GHz and failed at 4.5 GHz, below the 4.39 GHz that band 15 reaches there and the 4.8 GHz oscillator top. clk2g was high for only 35% of the period and peaked at 1.44 V, while the latches still swung 0.58 V, so the CML-to-CMOS inverters were too slow at the cold, slow corner. Removing the header and adding a cross-coupled pair between the two inverter chains brought the SCL alone to 5.5 GHz but the chain failed at 4.75 GHz. We changed the six nfets of the two converters to nfet_01v8_lvt at the same sizes and widened each header from 3 to 12 µm. The chain then divides up to 6.0 GHz at ss, −40 °C, and the row divider_fmax_temps holds the div bench to at least 4.8 GHz at −40 and 125 °C at every corner.
- **Edge counting in the div bench.** Counting input edges between tap32 edges failed at tt and 3.5 GHz because the tap32 edges fell within 1 ps of input edges. Each tap period is now timed against the ideal input period.
- **tap32 too slow for the detector.** In the loop bench runs of the loop note, the closed loop settled with tap32 about 40 ps early at tt and 48 ps early at ss_hot, against a limit of 10 ps. tap32 came straight from the fourth TSPC stage, whose 2/1 µm output stage also clocks the /64 stage and gave an 85 to 107 ps rise (20 to 80%) into the route and the detector, against 32 to 40 ps for the reference. The detector's fb side then switched later after the vdd/2 crossing than its ref side, and the loop made up for it by moving tap32 earlier. A fbedge deck (outside CI, schematic) drove the detector and the six pump slices with both filter inputs held at vcm and read the skew at which the main slice delivers no net charge per cycle. With tap32 from the stage alone it was -17.7, -16.3 and -17.7 ps at tt, ss_hot and ff_cold (tap32 rise 105.3, 120.2 and 96.0 ps), with a first 6/3 µm driver sized to the reference edge +9.1, +15.2 and +4.0 ps (rise 35.3, 44.0 and 28.9 ps), and with an ideal 10 ps edge +22.4, +34.1 and +14.4 ps. The closed loop at ss_hot (`signoff sim signoff/swavelo.toml loop --corner ss_hot`) then measured a 44.6 ps tap32 rise against 107.3 ps and gave a static error of +6.03 ps from the early start and +5.65 ps from the late start, against 48.3 ps before, with no missing tap64 edge in hold. The detector and pumps had been edited between the two loop runs, so not all of the change can be put down to the driver. In the div bench the 6/3 µm driver added about 0.006 mA (1.506 against 1.500 mA at tt), and at ss_hot and −40 °C the first tap32 rise came one oscillator cycle later (36 against 35).
- **Driver too fast for the settling runs.** With the driver sized to the reference edge, open-loop sweeps of the loop bench's settling deck at a 10 ps step balanced the main slice with tap32 12.6 ps late at tt, 22.6 ps at ss_hot and 6.0 ps at ff_cold, against the 10 ps row (loop note, static phase error). A weaker output inverter slows the tap32 rise and moves the balance by 0.30 to 0.41 ps per ps of rise. With 1/2 µm the sweeps gave -4.6, +3.0 and -8.5 ps, and with 1.1/2.2 µm -2.5, +5.6 and -6.8 ps. The 1.1/2.2 µm inverter went into the design, and the loop bench's settling runs gave -2.2, +7.7 and -7.6 ps (loop note).
- **Static error at ff_cold with the transistor tap32 edge.** Once the settling runs took the transistor tap32 edge, the 1.1/2.2 µm inverter left the loop at about -11 ps at ff_cold, outside the 10 ps row, in agreement with whole-transistor lock runs (loop note, transistor tap32 edge). The output inverter was first made 1.3/2.6 µm (static error -2.5, +7.3 and -5.7 ps at tt, ss_hot and ff_cold) and then 1.25/2.5 µm, which gave +6.3 ps at ss_hot and -6.1 ps at ff_cold (loop note, attempt 6).
- **timestep too small at the stop time.** ngspice can end a complete run with "timestep too small" at the stop time. The div bench accepts that case only when the abort is on the last point and the waveform reaches the stop time.
- **Drawn prescaler slow at ss, −40 °C.** The drawn prescaler divided only up to 4.4 GHz at ss, −40 °C and 1.71 V, because the self-biased inverters could not drive their drawn wiring. The self-biased inverters were doubled and the first inverters widened to 4/2 µm (layout note, design failures).

## Open items

- The feedback driver was sized on the schematic with a 10 fF route estimate. The drawn route and detector input must be rechecked against the reference edge once both are laid out.
- The SCL has no layout yet. Its six low-Vt nfets need the LVTN implant, and the drawn loads may move the limit at ss, −40 °C.
- The loads are kit inverters of the PFD and mux input size. The real pfd and outbuf can replace them once they are added to the div bench's cell list.
- The first tap32 rise comes 33 to 38 oscillator cycles after release, against the 32 assumed for a phase-aligned release.
