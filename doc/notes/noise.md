# Noise budget

The noise budget estimates the output phase noise and the integrated jitter from 10 kHz to 40 MHz from simulated device noise. It is not a transient noise run. Every source is simulated at the corner on the schematic, then carried to the 4.0 GHz output through the loop's transfer functions (model/loopgain.py) at the lock point that the model bench chooses. benches/noise_sources.py runs the source decks, and its `noise_budget()` returns the jitter of each source and their spectra and writes `phase_noise_estimate.csv` into its run folder. The arithmetic that carries the sources to the output is model/noise.py (`budget()`).

The block figures that the model and the budget use come from benches/block_figures.py, which is described at the end of this note. The estimate meets the specification's 1.5 ps at every corner, with the largest total 0.81 ps at ss_hot.

## Sources

| Source | Simulation | Enters the loop |
|---|---|---|
| Main pump | .noise of one slice with both halves steered to its output, held at VCM, with the bias block and cp_bias at the trim code in use | current into the integrator's inverting input (main) |
| Auxiliary pump | .noise of the five slices together, as above | current into R1 and C1 (aux) |
| Op-amp | input-referred .noise of the op-amp as a follower at VCM, loaded by R4 and C4 | voltage at its output, times 1 + C_main/C2, through the R4 C4 pole to vctrl |
| R1 | short-circuit noise current of the very R1 device line at VCM | current into aux |
| R4 | short-circuit noise current of the R4 device line | current into vctrl through R4 in parallel with C4 and the varactor |
| Varactor gate bias | .noise of the mean of both varactor gate voltages, with the tank held at 0.65 V and vctrl at the lock point | voltage at vctrl, since the varactor sees the gate and vctrl as a difference |
| Oscillator | impulse sensitivity from charge kicks, and .noise at 12 points of its cycle | phase at the output |

Every source is taken through the error function 1 / (1 + G(f)) of the loop, where G is `open_loop()`. A current at node k reaches vctrl through `filter_transimpedance(loop, f, k)`, and vctrl reaches the output phase through `vctrl_to_phase()`. The budget adds the sources in power. The bias block feeds both pumps and the oscillator in the top, but each deck has its own bias block, so that correlation is not counted.

### Pump window

In lock a pump slice conducts into the filter only during the reset overlap of UP and DN, about 3.2% of each reference period at tt. The .noise run gives the slice's density with both halves conducting. Multiplying the current noise by a rectangular window of duty D gives a baseband density that gathers the source density at every |f − k·f_ref|, weighted by (D·sinc(kD))². White noise is therefore scaled by D and noise that is slow against the reference by D². The duty is the detector's measured reset delay over the reference period.

### Oscillator

Two identical copies of the oscillator (with its own bias block and the tank's wire loads, but without the divider and output buffer) run in one transient, so they share every time step and the numerical phase error cancels in their difference. One copy receives 10 differential kicks (10 fC moved from one tank node to the other in 10 ps) and then 10 common-mode kicks (10 fC into each node), spaced 3.618 cycles apart so that they fall at spread phases of the cycle. The phase step that each kick leaves is read from the zero crossings of both copies, as the change of the kicked copy's lag from just before one kick to just before the next. This gives the sensitivity h(θ) in radians per coulomb for each port. Ten kicks of each kind are enough: the budget of the last CI run, recomputed from the first 10 of its 20 kicks of each kind, moved the jitter by at most 0.001 ps and the oscillator's share by at most 1.1% (ss_hot), and the run takes half as long.

The tank is then held at 12 equally spaced points of one quiet cycle, and .noise gives the short-circuit noise current of each port, (i_a − i_b)/2 and (i_a + i_b)/2, from 1 kHz to 10 GHz. The phase noise of a port is

S_φ(f) = ( [mean h·√S(θ, f)]² + mean h²·S(θ, f0) − [mean h·√S(θ, f0)]² ) / (2πf)²

The first term is the noise at the offset itself, which is slow against the cycle and acts through the mean of the sensitivity. The rest is the noise near the carrier and its harmonics, taken at the carrier. Several uncorrelated devices at one port are treated as one source whose amplitude follows the cycle.

The mean of the common-mode sensitivity was checked on its own. A DC current of 20 µA into each tank node of the tt copy moved the frequency by −1.47 MHz, and the kicks predict −1.40 MHz.

### Integration

The spectra are computed on 20 points a decade from 10 kHz to 40 MHz. `integrated_jitter()` takes L(f) in dBc/Hz as a power law between points, counts both sidebands, and returns sqrt(2∫L df)/(2π·f0). tests/test_noise_integration.py checks it on a flat −110 dBc/Hz spectrum (1.125 ps), a 1/f² spectrum on a coarse grid, a 1/f segment, and garbled inputs, and checks the pump window and the impulse sensitivity reading on signals with known answers.

## Oscillator tail filter

The tail gate of vco_core is filtered, because the mirror's noise reached the tank as common-mode current (see Design failures). The 60 µA pfet diode (xmpdiode) drives the tail gate through a 1 MΩ res_xhigh_po (xrfilter), and a 10 pF pfet gate capacitor (xcfilter) holds the tail gate to vdd. With the tail's own 1.8 pF of gate this puts a pole near 13 kHz between the mirror and the 900/0.35 tail. The noise of the bias block's 20 µA, of the nfet mirror and of the diode reaches the tail only below the pole, where the loop removes the oscillator's phase noise. The resistor's own thermal noise on the tail gate is 130 nV/√Hz below the pole, 17 nV/√Hz at 100 kHz and 1.7 nV/√Hz at 1 MHz. The tail's transconductance is 32 mS at tt, so 1 nV/√Hz on its gate is 32 pA/√Hz of tail current.

The filter's time constant is about 12 µs, which would move the frequency through the first windows of the band search. A fast-start switch (xmfast, an nfet across xrfilter) is therefore held on while a ramp rises after pd falls. xmramp charges a 3 pF MIM with about 2 µA, and an inverter on the ramp drives xmfast. Until the ramp crosses the inverter's threshold the tail gate settles through the diode alone. In power-down xmreset empties the ramp, xmfast is on and xmoffp pulls the tail gate to vdd, so the tail is fully off. The filter and fast start draw no static current, and they leave the tail current unchanged.

## Results

These are estimates from simulated device noise on the schematic, with the loop at the lock point of a 125 MHz reference and the filtered core. Each run was `signoff sim CONFIG try --corner CORNER`, a development bench that calls `measure_blocks()` and `noise_budget()` as the model bench does. The lock point, trim code and loop were chosen as the loop bench does (the trim code that brings the main pump current times Kvco back to 24 µA at 100 MHz/V), so the loop bandwidth is the one at that code. The present rule brings the product back to 24 µA at 150 MHz/V (loop filter note), so the loop here runs at a lower bandwidth (1.20 to 1.65 MHz) than in the model bench.

| Jitter (ps) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Main pump | 0.305 | 0.339 | 0.258 |
| Auxiliary pump | 0.304 | 0.451 | 0.192 |
| Op-amp | 0.411 | 0.494 | 0.302 |
| R1 | 0.136 | 0.178 | 0.093 |
| R4 | 0.067 | 0.088 | 0.045 |
| Varactor gate bias | 0.102 | 0.121 | 0.076 |
| Oscillator | 0.249 | 0.211 | 0.306 |
| Total, 10 kHz to 40 MHz | 0.671 | 0.813 | 0.552 |
| Loop bandwidth (MHz) | 1.43 | 1.65 | 1.20 |
| Kvco at the lock point (MHz/V) | 156.4 | 172.7 | 120.6 |
| L at 100 kHz, 1 MHz, 10 MHz (dBc/Hz) | −101.4, −102.6, −124.2 | −99.7, −101.7, −122.9 | −103.4, −103.6, −126.6 |

The estimate meets the 1.5 ps limit and the 1.2 ps stretch figure at every corner, with the largest total 0.81 ps at ss_hot. The reference buffer, the detector and the divider are still outside it (0.43 ps together in the plan's budget). The oscillator is 0.21 to 0.31 ps, inside its 0.45 ps share of the budget. The op-amp is the largest source at tt and ss_hot. The model bench computes the same budget at its own lock point as jitter_ps (model analysis note).

At the zero crossing of the cycle at tt, the common-mode noise current at 1 MHz is 0.03 nA/√Hz, and that of the nfet mirror 0.008 nA/√Hz (device contributions of one .noise run at that bias point of the tt run).

### Start-up

benches/blocks/vco_core.sp powers up a second core with its own bias block and its tank held at 0.63 V. It starts settled, spends 1 µs in power-down and leaves it at 1.2 µs. powerup_error_pct is the largest deviation of its tail current from the settled value between 1.28 µs after pd falls and the end of the 8 µs run, and fast_start_us is the time from pd falling to xmfast turning off.

| vco_core_bench, schematic | tt | ss_hot | ff_cold |
|---|---|---|---|
| fast_start_us | 1.63 | 2.46 | 1.04 |
| powerup_error_pct | 0.23 | 0.16 | 0.25 |
| Largest deviation of the tail current (µA) | 9.0 | 5.2 | 11.8 |
| startup_gain | 4.79 | 3.43 | 6.92 |
| current_ma | 4.06 | 3.40 | 4.87 |

The largest deviation comes from the charge that xmfast leaves on the filter as it turns off, 5 to 12 µA, and decays with the filter. At −36 MHz per mA this is at most 0.43 MHz of the tank frequency, far below a band step (1.1%, about 44 MHz).

## Op-amp noise by device

The op-amp is the largest source after the filtered core. We read the device contributions of its follower run in the device deck of the tt run above, at the output, at 1 kHz and 100 kHz. Most of its noise is the flicker noise of the 5/0.5 nfet mirror under the folded cascode (xmmc and xmmd), not of the input pairs.

| Device | 1 kHz (nV/√Hz) | 100 kHz (nV/√Hz) |
|---|---|---|
| xmmc, xmmd, each | 366 | 53 |
| xmn1, xmn2, each | 50 | 5.9 |
| xmp1, xmp2, each | 33 | 5.2 |
| xmsa, xmsb, each | 31 | 5.8 |
| Op-amp in all | 528 | 77 |

A mirror of larger area would cut most of it. xmout is sized at the same current density as xmmc, so it must follow any change of xmmc, and the gain bandwidth, the output range and the loop's phase margin must then be measured again. This has not been done.

## Block measurements at the corner

benches/block_figures.py `measure_blocks()` runs kit-level decks at the corner of the header it is given and returns the dictionary that model/fit.py reads. Each figure comes from a small deck in the run folder. Every deck includes $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the parents it needs, and at most two run at a time.

| Part | Deck | Method |
|---|---|---|
| tuning | benches/oscillator_deck.py, oscillator with the divider, the output buffer and the bias block | band 8 at vctrl = 0.3 V, every 0.1 V from VCM - 0.3 V to VCM + 0.3 V, and 1.5 V, every other band at VCM, and bands 0 and 15 also at 0.3 V. 4 ns runs read from 2.5 ns, all points of a worker in one ngspice session |
| pump | bias block, cp_bias and six slices, each output held at VCM | source and sink of every slice at each trim code in two operating points, where alternate slices source and sink so the dump buffer carries no net current. Compliance from two DC sweeps in 50 mV steps of slices 0 (source) and 1 (sink) outward from VCM at code 4, interpolated to the 1% point |
| op-amp | the circuit of the op-amp block bench | gain at 10 Hz and unity-gain frequency from its open-loop AC run, and the input range and output swing by bisection (six steps) on the block bench's 60 dB gain criterion |
| filter parts | the R1, C1, C2, R4 and C4 device lines of blocks/loop_filter.spice, found by device kind and the nodes they join | R from a ±5 mV DC run about VCM, C from a 1 MHz AC run |
| node capacitances | the filter without those parts, the idle pumps, the op-amp held at its operating point, and the varactor with the tank at 0.65 V and vctrl at VCM | imaginary part of the 1 MHz admittance of main, aux and vctrl, each driven in turn |
| detector and reference buffer | reference through refbuf and fb through 100 ohm into the PFD with 36 fF of switch gates and 15 fF of wire on each output | fb lag and lead ramps of 25 ps a cycle over 17 cycles. Reset delay from the later output's width, reference pin to UP, buffer delay, and the lockwin threshold halfway between the errors (at the pins) of the last narrow and the first wide cycle |
| divider | oscillator in band 8 at VCM with the divider, the output buffer and a PFD on tap32 | delay from the causing tank edge to the last rising tap32 edge, traced stage by stage |

The bands that are measured at VCM alone are placed by the shape band's curve: the varactor adds the same capacitance in every band, so 1/f² of every band moves with vctrl exactly as band 8's does. The measured ends of bands 0 and 15 differ from this mapping by at most 0.07% (ss_hot), and the dictionary carries that figure (tuning.mapping_error_max_pct) and the list of measured points of every band. In the last CI run the 0.3 V ends carried the largest error at every corner (0.02% to 0.06%) and the 1.5 V ends at most 0.025%, so only the 0.3 V ends are still measured.

Short runs read the tank a little fast, because the coupling capacitors of the varactor and the bank still settle. In a run of band 8 every 0.1 V and band 9 at three points at tt (6 ns saved from 0.5 ns), the frequency read from 2.5 to 4 ns was 0.010% to 0.029% above the one read from 3 to 6 ns, and from 2 to 3.5 ns up to 0.067% above it. The 4 ns run is therefore kept. The offset is nearly the same at every point, so Kvco moves by under 1%. The varactor gates settle over about 90 ns, longer than any of these runs, so every point is now read with the gates preset at their running bias (oscillator note, settled tuning points).

Band 8 is measured every 0.1 V around VCM because the trim table and the loop figures read Kvco at the lock point from these points. With band 8 at 0.3, 0.6, 0.9, 1.2 and 1.5 V, a quartic through the points (the model's form) read Kvco at 0.8 V 5% high against the 0.1 V points, and a monotone cubic 9% high. Through the 0.1 V points the monotone cubic reads within 0.5% of the 0.2 V secants from 0.7 to 1.2 V and 3% low at 0.6 V. The other bands follow band 8 through 1/f², so their points stay at VCM. Band 8 is no longer measured at VCM ± 0.4 V (0.5 and 1.3 V), because the loop locks between 0.78 and 1.10 V at every corner and Kvco there is read from the three nearest points. Refitted without those two points, the measurements of the last CI run gave the same bandwidth, margin and -3 dB rows at every corner, and the fitted curve's Kvco at the lock points moved by at most 0.8%.

The detector deck runs at the default truncation tolerance with steps of up to 200 ps. A grid source holds the step to 10 ps from 0.4 ns before to 1 ns after the reference edge at the pins in cycles 1 to 3, where the delays are read. The ramp cycles only need each cycle's lockwin decision (see the Loop analysis and model bench note, section CPU time). Its ramp cannot be shorter, because at ss_hot the lag ramp first raises lockwin in cycle 16 (counting from 0) in the last CI run, and a cut at 15 cycles leaves no rise.

The compliance sweeps step 50 mV. Taking every other point of the last CI run's 25 mV sweeps moved the compliance by at most 5 mV (0.582 V to 0.577 V above VCM at tt, 0.521 V to 0.516 V at ss_hot). The pump and op-amp decks skip plain Newton iteration (`noopiter`), because it fails at every operating point and DC point of these decks and gmin stepping finds each one. In a side run at tt the pump deck printed the same currents with and without it and took 32 s of CPU against 37 s.

The block figures below come from the earlier plan of 24 tuning points of 6 ns (schematic, the filter and the detector as they stood at each run, before the bank was resized):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| VCM (V) | 0.900 | 0.854 | 0.946 |
| Lowest and highest frequency (GHz) | 3.608, 4.407 | 3.428, 4.269 | 3.766, 4.502 |
| Largest mapping error at the end bands (%) | 0.060 | 0.074 | 0.037 |
| Main pump at code 0 and code 4 (µA) | 16.05, 23.91 | 12.92, 19.22 | 19.98, 29.81 |
| Auxiliary pump at code 4 (µA) | 119.6 | 96.1 | 149.1 |
| Compliance below and above VCM at code 4 (V) | 0.60, 0.58 | 0.53, 0.52 | 0.60, 0.60 |
| Op-amp gain (dB), unity-gain frequency (MHz) | 83.1, 119 | 80.7, 72 | 85.0, 196 |
| Op-amp input range (V) | 0.05 to 1.75 | 0.05 to 1.66 | 0.05 to 1.84 |
| Op-amp output swing (V) | 0.18 to 1.64 | 0.23 to 1.52 | 0.16 to 1.76 |
| R1, R4 (kohm) | 21.49, 5.02 | 25.67, 5.98 | 18.01, 4.22 |
| C1, C2, C4 (pF) | 0.450, 4.20, 1.000 | 0.508, 4.72, 1.124 | 0.395, 3.71, 0.882 |
| Node capacitance at main, aux, vctrl (fF) | 73, 95, 609 | 76, 96, 647 | 71, 98, 593 |
| Reset delay (ps) | 255 | 334 | 205 |
| Lockwin threshold, lag and lead (ps) | 457, 419 | 523, 477 | 353, 322 |
| Reference pin to UP (ps) | 210 | 276 | 162 |
| Reference buffer delay (ps) | 227 | 285 | 180 |
| tap32 after the tank edge (ps) | 781 | 1060 | 718 |

With the 26 tuning points of 4 ns the tuning took 162 s at tt and 140 s at ff_cold inside the model bench, the pump deck 19 s and 22 s, and the charge kicks 18 s at both corners (load average 10 to 14). A point costs about 5.5 s at tt against 6.3 s for a 6 ns point, because the operating point and the kick at the start of every point do not shrink with the run. The model analysis note (section CPU time) gives the bench's CPU time.

## Design failures

- **Oscillator over the whole jitter budget.** Before the tail filter the oscillator gave 2.216, 1.883 and 2.860 ps at tt, ss_hot and ff_cold, against its 0.45 ps share, and the total was 2.286, 2.008 and 2.890 ps against 1.5 ps. Its differential noise (the tank loss and the core's channel noise) gave about −117 dBc/Hz at 1 MHz free-running and 0.09 ps in the loop at every corner. The common-mode path gave −88 to −90 dBc/Hz at 1 MHz free-running and 1.9 to 2.9 ps. Noise in the tail current enters the tank as common-mode current, and the tank's common mode turns it into frequency, about −36 MHz per mA of common-mode current (the mean sensitivity above). At 1 MHz the common-mode noise current was 0.64 nA/√Hz at tt, and its largest parts were the flicker noise of the 2/1 µm input diode of the vco_core mirror (0.48 nA/√Hz) and of its 3x copy (0.28 nA/√Hz), both multiplied by the mirror ratio into the 4 mA tail. The output phase noise at tt was −94.6, −91.3 and −113.5 dBc/Hz at 100 kHz, 1 MHz and 10 MHz, with the main pump's flicker noise setting the floor below about 20 kHz and the oscillator everywhere above, and doc/plots/phase_noise.png (doc/plots/plot_phase_noise.py) shows each source at tt from that run (build/h6/final_tt/spec/try/tt/noise/phase_noise_estimate.csv). The fix is the tail gate filter with its fast start, which brought the oscillator to 0.249 ps and the total to 0.671 ps at tt in the full budget (0.25 and 0.61 ps when only the oscillator's part was run again), and the common-mode noise current at 1 MHz from 0.64 to 0.03 nA/√Hz.
- **Larger tail mirror.** Mirror devices of 32 times the gate area at the same W/L (xmin 8/8, xmcopy 24/8) cut the oscillator at tt from 2.22 to 1.11 ps and the total to 1.25 ps, with only the oscillator's part of the budget run again. It removed most of the mirror's flicker noise but left the thermal noise of the 20 µA input diode, the pfet diode's noise and the bias block's noise, about 0.25 nA/√Hz at 1 MHz. The larger devices were not kept, because the filter removes their noise. A lower mirror ratio was not tried, because the bias block's own noise is carried into the tail at any ratio and a larger reference branch costs power that the core already exceeds.
- **Pull-up leakage through the filter.** The first filter kept the 2/0.15 power-down pull-up of the tail gate (xmoffp). At ss_hot it leaked 2.6 nA through the 1 MΩ filter, which put 3.2 mV on the tail gate. The settled tail current was 2.2% low (3.18 mA instead of 3.25 mA), and after the fast start ended it drifted by 77 µA over 20 µs, during the search. xmoffp is now 1/1, and the drift after the fast start is at most 5 µA at ss_hot (tank held at 0.63 V).
- **Op-amp noise put on the input pairs.** The first budget read the op-amp's noise as flicker-dominated (about 0.84 µV/√Hz at 1 kHz and 0.13 µV/√Hz at 100 kHz at tt) and put it down to the small lvt input pairs, with the op-amp, R1 and R4 at 0.44 and 0.53 ps at tt and ss_hot against their 0.35 ps share. The device contributions show that most of it is the nfet mirror under the folded cascode (see Op-amp noise by device).
- **Floating power-down gate in the device deck.** Since the varactor gained its power-down switch, the device deck left that switch's gate (var_pd) unconnected. Newton, gmin and source stepping all failed on the singular matrix, and ngspice reached the operating point only by its transient fallback at every corner (CI run of 42e269b, model bench). The gate is now tied to the deck's pd source, the operating point converges by gmin stepping, and every noise deck refuses a transient operating point. The total moved from 0.5712 to 0.5700 ps at tt, 0.8055 to 0.8033 ps at ss_hot and 0.4197 to 0.4183 ps at ff_cold (`signoff sim signoff/swavelo.toml model --corner CORNER`, schematic, 2026-12-22).

## Open items

- The op-amp is the largest source. A mirror of larger area would cut most of it, but xmout must follow any change of xmmc, and the gain bandwidth, the output range and the loop's phase margin must then be measured again. This has not been done.
- The reference buffer, the detector and the divider (0.35 and 0.25 ps in the plan's budget) are not in this estimate.
- The oscillator's kicks and bias points run without the divider and output buffer on the tank.
- The pump's switching transients and the charge it shares at each edge are not noise sources here.
- The kit's poly resistor model carries no flicker noise, so any 1/f noise of xrfilter is not in the estimate.
- The start-up check holds the tank at its running common mode rather than letting it oscillate.
- The fast-start time follows a weak pfet and a MIM, 1.0 to 2.5 µs across the corners. It only has to outlast the bias settle, since the tail gate stays at its settled value when xmfast turns off.
