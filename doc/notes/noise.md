# Noise budget

The noise budget estimates the output phase noise and the integrated jitter from 10 kHz to 40 MHz from simulated device noise. It is not a transient noise run. Every source is simulated at the corner on the schematic, then carried to the 4.0 GHz output through the loop's transfer functions (model/loopgain.py) at the lock point that the model bench chooses. model/noise.py holds it, and `noise_budget()` returns the jitter of each source and their spectra, and writes `phase_noise_estimate.csv` into its run folder.

The block figures that the model and the budget use come from model/blocks.py, which is described at the end of this note.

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

## Results

These are estimates from simulated device noise on the schematic, with the loop at the lock point of a 125 MHz reference. The lock point, trim code and loop were chosen as the loop bench does (the trim code that brings the main pump current times Kvco back to 24 µA at 100 MHz/V), so the loop bandwidth is the one at that code. Each run was `signoff sim build/h6/dev.toml try --corner CORNER --out build/h6/final_CORNER`, a development bench that calls `measure_blocks()` and `noise_budget()` as the model bench does. The runs used the blocks of the working tree at the time, which held uncommitted changes to cp, cp_bias, pfd, scl_div2, outbuf and loop_filter.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Lock band, vctrl (V) | 9, 0.79 | 12, 0.79 | 5, 1.03 |
| Trim code, main pump (µA) | 0, 16.0 | 1, 14.5 | 0, 20.0 |
| Kvco at the lock point (MHz/V) | 154.4 | 170.6 | 122.3 |
| Loop bandwidth (MHz), phase margin (°) | 1.41, 63.8 | 1.63, 62.3 | 1.22, 60.8 |
| Pump duty (%) | 3.19 | 4.18 | 2.56 |
| Main pump (ps) | 0.242 | 0.273 | 0.208 |
| Auxiliary pump (ps) | 0.232 | 0.346 | 0.151 |
| Op-amp (ps) | 0.409 | 0.491 | 0.304 |
| R1 (ps) | 0.135 | 0.176 | 0.094 |
| R4 (ps) | 0.066 | 0.088 | 0.045 |
| Varactor gate bias (ps) | 0.101 | 0.121 | 0.077 |
| Oscillator (ps) | 2.216 | 1.883 | 2.860 |
| Total, 10 kHz to 40 MHz (ps) | 2.286 | 2.008 | 2.890 |
| L at 100 kHz, 1 MHz, 10 MHz (dBc/Hz) | −94.6, −91.3, −113.5 | −94.9, −93.2, −113.7 | −93.9, −88.5, −112.6 |

At tt the output phase noise is −94.6 dBc/Hz at 100 kHz, −91.3 dBc/Hz at 1 MHz and −113.5 dBc/Hz at 10 MHz. The main pump's flicker noise sets the floor below about 20 kHz, and the oscillator sets it everywhere above. doc/plots/phase_noise.png shows each source at tt from that run (build/h6/final_tt/spec/try/tt/noise/phase_noise_estimate.csv). It is generated by doc/plots/plot_phase_noise.py.

Against the architecture's jitter budget (worst corner):

| Group | Plan (ps) | Estimate, worst corner (ps) | |
|---|---|---|---|
| Pumps | 0.55 | 0.44 (ss_hot) | inside |
| Op-amp, R1, R4 | 0.35 | 0.53 (ss_hot) | over |
| Oscillator | 0.45 | 2.86 (ff_cold) | over |
| Varactor gate bias | not in the plan | 0.12 (ss_hot) | |
| Reference buffer and PFD | 0.35 | not estimated | |
| Divider | 0.25 | not estimated | |
| Total, against 1.5 ps | 0.92 | 2.89 (ff_cold) | over |

The groups are root sums of squares of their sources. The estimate fails the 1.5 ps limit at every corner, and the oscillator alone does.

## Design failures

- The oscillator alone exceeds the whole jitter budget. Its differential noise (the tank loss and the core's channel noise) gives about −117 dBc/Hz at 1 MHz free-running and 0.09 ps in the loop at every corner, well inside its 0.45 ps. The common-mode path gives −88 to −90 dBc/Hz at 1 MHz free-running and 1.9 to 2.9 ps. Noise in the tail current enters the tank as common-mode current, and the tank's common mode turns it into frequency, about −36 MHz per mA of common-mode current (the mean sensitivity above). At 1 MHz the common-mode noise current is 0.64 nA/√Hz at tt, and its largest parts are the flicker noise of the 2/1 µm input diode of the vco_core mirror (0.48 nA/√Hz) and of its 3x copy (0.28 nA/√Hz), both multiplied by the mirror ratio into the 4 mA tail (read from the device contributions of one .noise run at the cycle's zero crossing). The fix belongs to the oscillator: an RC filter on the tail mirror gate with its pole well below 10 kHz, or mirror devices of much larger area, and a check of the frequency pushing by the tail current.
- The op-amp's input-referred noise is flicker-dominated (about 0.84 µV/√Hz at 1 kHz and 0.13 µV/√Hz at 100 kHz at tt), from the small lvt input pairs. The op-amp, R1 and R4 together exceed their 0.35 ps share at tt and ss_hot (0.44 and 0.53 ps), and the op-amp is most of it. Larger input devices would reduce it.

## Oscillator noise

We filter the tail gate of vco_core. The 60 µA pfet diode (xmpdiode) now drives the tail gate through a 1 MΩ res_xhigh_po (xrfilter), and a 10 pF pfet gate capacitor (xcfilter) holds the tail gate to vdd. With the tail's own 1.8 pF of gate this puts a pole near 13 kHz between the mirror and the 900/0.35 tail. The noise of the bias block's 20 µA, of the nfet mirror and of the diode now reaches the tail only below the pole, where the loop removes the oscillator's phase noise. The resistor's own thermal noise on the tail gate is 130 nV/√Hz below the pole, 17 nV/√Hz at 100 kHz and 1.7 nV/√Hz at 1 MHz. The tail's transconductance is 32 mS at tt, so 1 nV/√Hz on its gate is 32 pA/√Hz of tail current.

The filter's time constant is about 12 µs, which would move the frequency through the first windows of the band search. A fast-start switch (xmfast, an nfet across xrfilter) is therefore held on while a ramp rises after pd falls. xmramp charges a 3 pF MIM with about 2 µA, and an inverter on the ramp drives xmfast. Until the ramp crosses the inverter's threshold the tail gate settles through the diode alone, as it did before the filter. In power-down xmreset empties the ramp, xmfast is on and xmoffp pulls the tail gate to vdd, so the tail is fully off. The new parts draw no static current, and the tail current is unchanged.

At the zero crossing of the cycle at tt, the common-mode noise current at 1 MHz fell from 0.64 to 0.03 nA/√Hz, and that of the nfet mirror from 0.59 to 0.008 nA/√Hz (device contributions of one .noise run at that bias point of the tt run below, build/h9/n_tt).

### Results

Each run was `signoff sim build/h9/dev.toml try --corner CORNER --out build/h9/n_CORNER`, the development bench of the results above, on the working tree with the filtered core. Other blocks had changed in the working tree since the runs above, so the pump figures differ too. The figures before are from the Results section.

| Jitter (ps) | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| Main pump | 0.242 | 0.305 | 0.273 | 0.339 | 0.208 | 0.258 |
| Auxiliary pump | 0.232 | 0.304 | 0.346 | 0.451 | 0.151 | 0.192 |
| Op-amp | 0.409 | 0.411 | 0.491 | 0.494 | 0.304 | 0.302 |
| R1 | 0.135 | 0.136 | 0.176 | 0.178 | 0.094 | 0.093 |
| R4 | 0.066 | 0.067 | 0.088 | 0.088 | 0.045 | 0.045 |
| Varactor gate bias | 0.101 | 0.102 | 0.121 | 0.121 | 0.076 | 0.076 |
| Oscillator | 2.216 | 0.249 | 1.883 | 0.211 | 2.860 | 0.306 |
| Total, 10 kHz to 40 MHz | 2.286 | 0.671 | 2.009 | 0.813 | 2.890 | 0.552 |
| Loop bandwidth (MHz) | 1.41 | 1.43 | 1.63 | 1.65 | 1.22 | 1.20 |
| Kvco at the lock point (MHz/V) | 154.4 | 156.4 | 170.6 | 172.7 | 122.3 | 120.6 |
| L at 100 kHz, 1 MHz, 10 MHz after (dBc/Hz) | | −101.4, −102.6, −124.2 | | −99.7, −101.7, −122.9 | | −103.4, −103.6, −126.6 |

The estimate now meets the 1.5 ps limit and the 1.2 ps stretch figure at every corner, with the largest total 0.81 ps at ss_hot. The reference buffer, the detector and the divider are still outside it (0.43 ps together in the plan's budget). The oscillator is 0.21 to 0.31 ps, inside its 0.45 ps share of the budget. The op-amp is now the largest source at tt and ss_hot.

### Attempts

| Attempt | Change | Oscillator at tt (ps) | Total at tt (ps) |
|---|---|---|---|
| 0 | none | 2.22 | 2.29 |
| 1 | xmin 8/8 and xmcopy 24/8, 32 times the gate area at the same W/L | 1.11 | 1.25 |
| 2 | tail gate filter with fast start, mirror as before | 0.25 | 0.61 |

Attempts 1 and 2 ran only the oscillator's part of the budget (the charge kicks and the bias points) with the new core, on the block measurements and the other sources of the tt run of the Results section (build/h9/osc.py, runs build/h9/osc_v1_tt and build/h9/osc_v2_tt). Attempt 1 removed most of the mirror's flicker noise, but left the thermal noise of the 20 µA input diode, the pfet diode's noise and the bias block's noise, about 0.25 nA/√Hz at 1 MHz. A lower mirror ratio was not tried, because the bias block's own noise is carried into the tail at any ratio and a larger reference branch costs power that the core already exceeds. Attempt 2 is the design described above. The larger mirror devices of attempt 1 are not kept, because the filter removes their noise.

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

### Design failures

- The first filter kept the 2/0.15 power-down pull-up of the tail gate (xmoffp). At ss_hot it leaked 2.6 nA through the 1 MΩ filter, which put 3.2 mV on the tail gate. The settled tail current was 2.2% low (3.18 mA instead of 3.25 mA), and after the fast start ended it drifted by 77 µA over 20 µs, during the search. xmoffp is now 1/1, and the drift after the fast start is at most 5 µA at ss_hot (run build/h9/powerup, tank held at 0.63 V).

### Not covered

- The kit's poly resistor model carries no flicker noise, so any 1/f noise of xrfilter is not in the estimate.
- The start-up check holds the tank at its running common mode rather than letting it oscillate.
- The fast-start time follows a weak pfet and a MIM, 1.0 to 2.5 µs across the corners. It only has to outlast the bias settle, since the tail gate stays at its settled value when xmfast turns off.

## Op-amp noise by device

The op-amp is the largest source after the filtered core. We read the device contributions of its follower run in the device deck of the tt run above (build/h9/n_tt), at the output, at 1 kHz and 100 kHz. Most of its noise is the flicker noise of the 5/0.5 nfet mirror under the folded cascode (xmmc and xmmd), not of the input pairs.

| Device | 1 kHz (nV/√Hz) | 100 kHz (nV/√Hz) |
|---|---|---|
| xmmc, xmmd, each | 366 | 53 |
| xmn1, xmn2, each | 50 | 5.9 |
| xmp1, xmp2, each | 33 | 5.2 |
| xmsa, xmsb, each | 31 | 5.8 |
| Op-amp in all | 528 | 77 |

A mirror of larger area would cut most of it. xmout is sized at the same current density as xmmc, so it must follow any change of xmmc, and the gain bandwidth, the output range and the loop's phase margin must then be measured again. This has not been done.

## Block measurements at the corner

model/blocks.py `measure_blocks()` runs kit-level decks at the corner of the header it is given and returns the dictionary that model/fit.py reads. Each figure comes from a small deck in the run folder. Every deck includes $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the parents it needs, and at most two run at a time.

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

Short runs read the tank a little fast, because the coupling capacitors of the varactor and the bank still settle. In a run of band 8 every 0.1 V and band 9 at three points at tt (build/h11/probe_tt, 6 ns saved from 0.5 ns), the frequency read from 2.5 to 4 ns was 0.010% to 0.029% above the one read from 3 to 6 ns, and from 2 to 3.5 ns up to 0.067% above it. The 4 ns run is therefore kept. The offset is nearly the same at every point, so Kvco moves by under 1%. The varactor gates settle over about 90 ns, longer than any of these runs, so every point is now read with the gates preset at their running bias (oscillator note, settled tuning points).

Band 8 is measured every 0.1 V around VCM because the trim table and the loop figures read Kvco at the lock point from these points. With band 8 at 0.3, 0.6, 0.9, 1.2 and 1.5 V, a quartic through the points (the model's form) read Kvco at 0.8 V 5% high against the 0.1 V points, and a monotone cubic 9% high. Through the 0.1 V points the monotone cubic reads within 0.5% of the 0.2 V secants from 0.7 to 1.2 V and 3% low at 0.6 V. The other bands follow band 8 through 1/f², so their points stay at VCM. Band 8 is no longer measured at VCM ± 0.4 V (0.5 and 1.3 V), because the loop locks between 0.78 and 1.10 V at every corner and Kvco there is read from the three nearest points. Refitted without those two points, the measurements of the last CI run gave the same bandwidth, margin and -3 dB rows at every corner, and the fitted curve's Kvco at the lock points moved by at most 0.8%.

The detector deck runs at the default truncation tolerance with steps of up to 200 ps. A grid source holds the step to 10 ps from 0.4 ns before to 1 ns after the reference edge at the pins in cycles 1 to 3, where the delays are read. The ramp cycles only need each cycle's lockwin decision (see the Loop analysis and model bench note, section CPU time). Its ramp cannot be shorter, because at ss_hot the lag ramp first raises lockwin in cycle 16 (counting from 0) in the last CI run, and a cut at 15 cycles leaves no rise.

The compliance sweeps step 50 mV. Taking every other point of the last CI run's 25 mV sweeps moved the compliance by at most 5 mV (0.582 V to 0.577 V above VCM at tt, 0.521 V to 0.516 V at ss_hot). The pump and op-amp decks skip plain Newton iteration (`noopiter`), because it fails at every operating point and DC point of these decks and gmin stepping finds each one. In a side run at tt (build/s3c/exp) the pump deck printed the same currents with and without it and took 32 s of CPU against 37 s.

The block figures below come from the earlier plan of 24 tuning points of 6 ns (schematic, the filter as it stood at each run):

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

With the 30 tuning points of 4 ns, measure_blocks took 4.67, 4.75 and 9.55 CPU-minutes at tt, ss_hot and ff_cold inside the model bench (runs build/h11/m_CORNER, load average 12 to 15 on 8 cores), of which the tuning took 165, 155 and 375 s. At tt a point cost about 5.5 s against 6.3 s for a 6 ns point, because the operating point and the kick at the start of every point do not shrink with the run. The ff_cold run met the heaviest load, and its other decks also took up to 1.3 times as long as in the runs below.

With the 26 tuning points the tuning took 162 s at tt and 140 s at ff_cold, the pump deck 19 s and 22 s, and the charge kicks 18 s at both corners (runs build/s3c/model_after_tt and build/s3c/model_after_ff_cold, load average 10 to 14). The Loop analysis and model bench note (section CPU time) compares these runs with the same bench before the cuts.

CPU time of each deck in seconds with the earlier plan of 24 tuning points of 6 ns (user and system time of ngspice, measured with wait4 on a machine whose load average was 11 to 15 on 8 cores during the runs):

| Deck | tt | ss_hot | ff_cold |
|---|---|---|---|
| Tuning, 24 points in two decks | 208 | 163 | 172 |
| Detector and reference buffer | 36 | 33 | 45 |
| Pump | 27 | 21 | 32 |
| Divider | 24 | 21 | 25 |
| Op-amp | 18 | 9 | 16 |
| Filter parts and node capacitances | 3 | 2 | 4 |
| measure_blocks in all | 317 | 250 | 294 |
| Device .noise | 6 | 4 | 5 |
| Charge kicks | 29 | 22 | 30 |
| Bias points of the cycle | 3 | 1 | 3 |
| noise_budget in all | 37 | 26 | 38 |

## Not covered

- The reference buffer, the detector and the divider (0.35 and 0.25 ps in the plan's budget) are not in this estimate.
- The oscillator's kicks and bias points run without the divider and output buffer on the tank.
- The pump's switching transients and the charge it shares at each edge are not noise sources here.
