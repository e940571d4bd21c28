# Oscillator

The oscillator is a complementary cross-coupled LC oscillator on the 1.2 nH coil. At 4.0 GHz the tank needs about 1.33 pF differential, which comes from the core's own devices, a 4-bit MIM bank with a fixed MIM part, an AC-coupled nfet varactor and the loads. We sized the bank for a band step of about 1.0% at tt and the varactor for about three steps over the control range, so that every corner still covers 3.90 to 4.10 GHz and the varactor reaches 1.2 steps on each side of VCM with its gate bias settled. At tt band 8 sits at 3.975 GHz at VCM, and 4.000 GHz is reached in band 9 at vctrl = 0.77 V.

The parent `oscillator` only connects the four leaves on the tank nodes a and b, with a 10 fF wire load estimate on each node.

## Coil

The coil is a pi model. Each half is 0.6 nH × coil_l_scale in series with 1.44 ohm, and each end has 45 fF in series with 150 ohm to vss for the substrate. The centre tap is left open in the oscillator.

The series resistance was set so that the whole model, substrate included, gives Q = 10 at 4 GHz. Note that the series-R model makes Q proportional to frequency, so band 0 near 3.6 GHz sees a Q of about 9. This is why band 0 sets the start-up gain.

| coil_bench, schematic | tt | ss_hot | ff_cold |
|---|---|---|---|
| l_nh | 1.219 | 1.257 | 1.182 |
| q | 10.00 | 10.28 | 9.72 |

## vco_core

The nfet pair is 140/0.15 and the pfet pair 440/0.15 with its bulk on the tail. The 20 uA at ibias enters a 2/1 nfet diode, a 3x copy feeds a 12/0.35 pfet diode, and the 900/0.35 tail mirrors it 75 times. A pd of 1 pulls the tail gate to vdd and shorts the input diode.

The tail gate is filtered, because flicker noise of the small mirror devices reached the tank as common-mode current and from there its frequency (noise note, oscillator noise). A 1 Mohm res_xhigh_po resistor feeds the tail gate from the pfet diode, and a 10 pF pfet gate capacitor holds it to vdd, for a pole near 13 kHz. Such a pole would take tens of microseconds to settle after power-up, during the band search, so xmfast shorts the resistor for 1.0 to 2.5 us after pd falls. The pd pull-up xmoffp is 1/1, because a 2/0.15 device leaked enough through the 1 Mohm resistor to set the tail 2% low at ss_hot.

The tail current follows the 20 uA from the bias block, which is VCM over a res_high_po resistor. It is 4.1 mA at tt, 3.4 mA at ss_hot and 4.9 mA at ff_cold. At tt this is 7.4 mW, against 6.3 mW in the power budget. We kept the extra current because the start-up gain at ss_hot was short without it.

The start-up gain is taken from an AC run of a copy of the core and tank. It is the negative conductance of the core over the conductance of the tank alone, at the frequency where the susceptance of the whole is zero. The tank is band 0 with vctrl at VCM, which has the lowest Q.

| vco_core_bench, schematic, band 0 | tt | ss_hot | ff_cold |
|---|---|---|---|
| startup_gain | 4.79 | 3.43 | 6.92 |
| amplitude_v (differential peak) | 1.29 | 1.09 | 1.47 |
| common_mode_v | 0.63 | 0.59 | 0.67 |
| current_ma | 4.07 | 3.41 | 4.86 |
| off_current_ua | 0.0003 | 0.007 | 0.0001 |
| fast_start_us | 1.63 | 2.46 | 1.04 |
| powerup_error_pct | 0.23 | 0.16 | 0.25 |

The last two rows come from the bench with the tail filter (runs build/h9/core2_CORNER). fast_start_us is the time from pd falling to the end of the fast start, and powerup_error_pct the largest deviation of the tail current from its settled value from 1.28 us after pd falls to 8 us, with the tank held at its common mode. The table predates the smaller bank units and the lower varactor bias. With them the start-up gain is 4.95 at tt and 3.56 at ss_hot, with 1.30 and 1.10 V of amplitude (runs build/r41/a2_core_tt and build/r41/a2_core_ss_hot), and ff_cold was not run again.

The tank common mode is 0.59 to 0.68 V, below vdd/2. The varactor, the bank and both loads are AC coupled, so this only matters for the headroom of the tail, which keeps about 0.55 V in band 0 at ss_hot.

## Varactor

Each side has an nfet_01v8 of 87/0.5 in 29 fingers, with its gate on the tank through a 26×26 MIM (about 1.37 pF) and its source and drain on vctrl. The gates are biased through 20 kohm from a res_high_po divider at 0.87 vdd (1.48 V at 1.71 V), which draws about 22 uA. A 20/0.15 µm pfet between vdd and the divider, with its gate on pd, turns the divider off in power-down. Its drop of about 2 mV at 22 uA moves the gate bias by under 0.2% (Macro note, section Power-down current). With it the band edges at tt moved by 0.1 MHz and half_span_min_steps from 1.569 to 1.577 (`make tuning` before and after, 2026-12-21, schematic), so model/params were not fitted again. A higher vctrl leaves less inversion charge under the gate, so the frequency rises with vctrl.

With the gates DC coupled to the tank at 0.63 V, the C-V transition would fall below vctrl = 0.3 V at every corner. The divider places it near VCM, and because it scales with vdd it follows VCM = vdd/2 across the supply corners. The transition moves up with temperature, so the settled reach below VCM is shortest at ss_hot and the reach above it at ss, −40 °C. The divider was lowered from 0.89 vdd to balance the two (see the sizing below).

| varactor_bench, schematic, small signal at 4 GHz | tt | ss_hot | ff_cold |
|---|---|---|---|
| C at vctrl = 0.3 V (fF, differential) | 143 | 144 | 141 |
| C at 0.9 V | 92 | 89 | 102 |
| C at 1.5 V | 45 | 45 | 45 |
| Q at 0.9 V | 89 | 92 | 97 |
| Q at 1.5 V | 28 | 30 | 27 |

The figures come from runs build/r41/a2_varactor_CORNER. With the divider at 0.89 vdd, C at 0.9 V was 100, 95 and 111 fF and Q there 102, 102 and 110.

In the oscillator the tank swing smooths this curve considerably.

## Cap bank

Bit k has 2^k MIM units of 6.1×6.1 (about 78 fF each) from each tank node to its switch node, and an nfet switch of 2^k × 56/0.15 between the two switch nodes. Each bit is inverted locally to drive its switch gate, so a band bit of 1 removes its units and band 15 is the fastest band. A second inverter biases the switch nodes through 40 kohm, to 0 V when the switch is on and to vdd when it is off. A fixed 11.3×11.3 MIM across the tank sets the band centre.

The switch Q of a bit is the voltage across its two units over the voltage across its switch at code 0, since both carry the same branch current.

| cap_bank_bench, schematic, 4 GHz | tt | ss_hot | ff_cold |
|---|---|---|---|
| bit 0 added capacitance (fF, differential) | 28.8 | 33.6 | 24.4 |
| bit 3 added capacitance (fF) | 234.6 | 274.4 | 198.6 |
| code 15 capacitance (fF) | 409 | 457 | 364 |
| code 0 capacitance (fF) | 848 | 970 | 735 |
| switch Q | 75.4 | 45.0 | 156.9 |

The figures come from runs build/r41/a2_bank_CORNER. With 6.4×6.4 units and a 10.8×10.8 fixed MIM, bit 0 added 32.4, 37.7 and 27.5 fF and the switch Q was 68.6, 41.0 and 142.6.

## Tuning bench

benches/vco.py runs all 16 bands at vctrl = 0.3 V, VCM and 1.5 V, and band 8 at VCM ± 0.1 V for Kvco. Its deck comes from benches/oscillator_deck.py, which the spur bench also uses for its Kvco and which any command bench can run from its own run folder. The oscillator is loaded as in the top. The whole divider is connected and held in reset, so only the prescaler runs, as during the band search. The outbuf is on tap 0 and enabled, driving 100 fF. Every bias current comes from the bias block, and vctrl is driven through R4 and C4 as drawn in the loop filter (5 kohm of res_high_po and 1 pF of MIM) with its 30 fF route.

Each point of the vco bench is a 3.5 ns transient at a 5 ps step, with both prescaler latches set at time zero. The tank starts at 0.65 V on both nodes and gets a 100 ps current kick of 8 mA, which brings it near its full swing within 2 ns. vctrl is driven through 50 ohm in place of R4, because behind R4 the charge that the varactor moves while the tank starts holds vctrl about 10 mV high for tens of ns (13 mV at 4 ns in band 8 at ss_hot), which raises every point near VCM. The frequency is taken from the zero crossings of v(tankp) − v(tankn) from 2.0 to 3.5 ns, about six cycles, with the varactor gates preset as described under settled points below. The spur bench uses the same short start (SHORT_START in the deck module). The loop bench's tuning runs keep the deck's defaults, which are R4, a 1 mA kick and a 9 ns run read from 5 ns. The vco bench splits its 50 points over two decks that run side by side, each looping with alterparam and reset.

| oscillator_deck.py | Use |
|---|---|
| `oscillator_deck(points, name, header, netlist, vdd, title, tank_cm, step, stop, save_from, kick, vctrl_ohms, gate_offsets)` | deck text for a list of (band, vctrl) points, point k writing NAME_k.txt, with the varactor gates started gate_offsets above their bias node if given |
| `tune(points, name, run_dir, header, netlist, vdd, workers, measure_from, settled, calibration, ...)` | runs the decks and returns, for each point, band, vctrl, f_hz, swing_v (peak differential), common_mode_v, current_a, gate_shift_v and correction_hz, settled unless settled is false, with the gate calibration kept in calibration if one is given |
| `Calibration()` | the gate presets and slopes of one calibration band by control voltage, for one deck setup, filled and reused by tune |
| `read_point(path, band, vctrl, measure_from)` | the same figures from one data file as read; a tank under 0.15 V peak or a file without the six signals fails |

The run folder, header, netlist and supply default to the SIGNOFF_ variables of the calling bench. The bench's cell list must hold the oscillator's leaves, scl_div2, tspc_div2, outbuf and bias.

Before the shared deck, the vco bench loaded the tank with the prescaler and a stand-in gate for the first TSPC stage, and drove vctrl through 5.5 kohm. At tt the shared deck gives the same f_low_ghz, f_high_ghz, overlap, range and band step to the printed digit, half_span_min_steps 1.392 instead of 1.399, kvco_mhz_per_v 154.9 instead of 155.1 and lock_vctrl_v 0.727 instead of 0.724 V. One point costs about 6% more CPU time than before, for the held TSPC chain. The spur bench used to load its oscillator with MIM and gate stand-ins for the divider and the buffer inputs, and its Kvco at tt moves from 148.1 to 154.9 MHz/V with the real loads (ref_spur_dbc from −77.45 to −77.07 dBc, same pump figures).

We first added the 15 fF tank wire loads that the analog top places on tankp and tankn. They lowered every frequency by about 0.3% (f_high_ghz 4.395 at tt) and moved lock_vctrl_v by 0.1 V. The deck leaves them out, as the loop bench's tuning runs did, so the bench matches the earlier figures. Its frequencies are therefore about 0.3% above those of the analog top.

We define the figures as follows:

- The local step of a band is the mean spacing at VCM to its neighbours, taken on one side for bands 0 and 15.
- The overlap of bands k and k + 1 is the top of band k less the bottom of band k + 1, over their spacing at VCM.
- The span of a band is its reach from 0.3 to 1.5 V over its local step. The half span is the smaller of its reach below and above VCM, over the same step.
- range_pct is f_high − f_low over f_centre, with f_centre their mean. band_step_pct is the mean spacing at VCM over f_centre.
- kvco_mhz_per_v is the central difference of band 8 over VCM ± 0.1 V.
- lock_band and lock_vctrl_v give the band whose 4.000 GHz lies nearest VCM, and the vctrl there.

Every measured frequency is written to tuning.csv in the run folder.

### Settled points

When the tank starts, the varactor gates keep their charge for the first nanoseconds, and the swing on their nonlinear capacitance pulls the gate mean below the bias node. In the band nearest 4 GHz at VCM it sits 13 mV low at tt, 31 mV at ss_hot and 4 mV at ff_cold over the first 5 ns, and at 1.5 V it can sit above the bias node instead (12 mV at ff_cold). The gates draw no DC current, so the mean returns to the bias node through the 20 kohm resistors with a time constant near 90 ns, and the frequency falls with it. A point read 2 ns after the kick therefore sits up to 7 MHz high near VCM.

`tune` reads every point with the gate mean on its bias node. It first runs one band (the one with the most points, band 8 in the vco bench) at each control voltage of the request, once with the gates started at the bias node and once preset by the shift this gives (or by 10 mV where the shift is under 5 mV). The gate mean moves only about 0.55 V for each volt of preset, because the swing rectifies differently at the new bias, so the preset of each control voltage is taken on the line through the two runs. Every point then starts from that preset above the bias node, whose voltage an operating point at the start of the deck gives. The gates and their bias node are saved with the tank, and what is left of the shift in the read window (up to 12 mV, in the bands whose swing differs most from band 8's) is taken out along the slope of frequency against gate mean through the three runs of band 8, scaled as f³ to the band. A calibration whose runs move the gate mean by under 2 mV, a preset that moves it by less than 0.2 or more than 5 times its size, or a residue over 20 mV fails the bench. The vco bench prints the largest residue and correction as gate_residual_max_mv and gate_correction_max_mhz.

The calibration depends on the corner, the supply, the netlist, the deck's start and read window and the control voltage, and not on the bands run with it. A bench that tunes a few points at a time therefore passes one `Calibration` to every call. The first call calibrates on the band with the most points (or the first band asked for), and later calls calibrate only the control voltages still missing, on the same band, and otherwise run just their own points. A call with another header, netlist, supply, read window or deck option than the first is refused. The loop_gain bench's band search and the loop and agree benches' band choice calibrate band 8 at VCM on their first trial, and the model's block runs calibrate the shape band at every control voltage of the plan before the other bands are run. Calibrations are never kept between benches or runs.

We checked the method against one long run a corner in the band nearest 4 GHz at VCM, on the design before the resizing below. Each was started without a preset and run for 400 ns, and read over 5 ns windows (scratch script build/r41/exp_long.py, runs build/r41/longx9_tt, build/r41/long7_ss_hot and build/r41/longx5_ff_cold, schematic).

| Band at VCM, schematic | tt, band 9 | ss_hot, band 7 | ff_cold, band 5 |
|---|---|---|---|
| early reading, 2.0 to 3.5 ns, no preset (GHz) | 4.01027 | 3.75412 | 3.98018 |
| preset reading, 2.0 to 3.5 ns (GHz) | 4.00718 | 3.74733 | 3.97926 |
| long run at 392 to 397 ns (GHz) | 4.00631 | 3.74694 | 3.97812 |
| early less long (MHz) | 3.96 | 7.18 | 2.06 |
| preset less long (MHz) | 0.87 | 0.39 | 1.14 |
| gate mean less bias node, 392 to 397 ns (mV) | 0.33 | 1.52 | 0.25 |

The early readings come from runs build/r41/vco_CORNER_before and the preset readings from build/r41/vco_CORNER_settled, both vco bench runs. In the long runs the gate mean reaches its bias node after 110 to 230 ns and stays within 2 mV of it, moving less than 0.6 mV over the last 80 ns. The frequency still falls 0.2 to 0.4 MHz after that. The loads and the bank settle too: at ff_cold the prescaler's input bias falls 20 mV and the buffer's gate bias 16 mV within about 70 ns, and the switch nodes recover about 11 mV within 100 ns, while at tt they move 5 mV or less. The preset readings are 0.4 to 1.1 MHz (0.01 to 0.03 band steps) above the long runs, more than the gate residue explains. The offset is nearly the same across the band, so it hardly moves the spans. A second long run at ff_cold in band 5 at 1.5 V (run build/r41/longx5_ff_cold_1.50, 300 ns) reads 4.04121 GHz against 4.04252 GHz preset, and the reach above VCM differs by 0.17 MHz (0.004 band steps) between the two. We preset only the gates.

### Results

| vco bench, schematic | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | Limit |
|---|---|---|---|---|---|---|
| f_low_ghz | 3.6411 | 3.4616 | 3.7949 | 3.5297 | 3.7537 | at most 3.90 |
| f_high_ghz | 4.3634 | 4.2228 | 4.4605 | 4.3469 | 4.4059 | 4.10 to 4.8 |
| overlap_min_steps | 2.151 | 1.682 | 2.620 | 1.753 | 2.528 | at least 0.25 |
| range_pct | 18.05 | 19.81 | 16.12 | 20.75 | 15.99 | at least 15 |
| varactor_span_min_steps | 3.232 | 2.795 | 3.621 | 2.845 | 3.622 | at least 1.25 |
| half_span_min_steps | 1.569 | 1.288 | 1.774 | 1.235 | 1.556 | at least 1.1 |
| kvco_mhz_per_v | 153.2 | 152.8 | 143.6 | 159.2 | 155.2 |  |
| f_centre_ghz | 4.0023 | 3.8422 | 4.1277 | 3.9383 | 4.0798 |  |
| band_step_pct | 0.979 | 1.098 | 0.859 | 1.151 | 0.847 |  |
| lock_band, lock_vctrl_v | 9, 0.766 V | 12, 0.954 V | 5, 0.917 V | 10, 0.825 V | 6, 1.007 V |  |
| swing_min_v | 1.289 | 1.076 | 1.470 | 1.243 | 1.209 |  |
| current_ma | 4.088 | 3.433 | 4.928 | 3.508 | 4.314 |  |
| gate_residual_max_mv | 8.98 | 9.14 | 8.31 | 10.35 | 6.55 |  |
| gate_correction_max_mhz | 2.215 | 2.322 | 1.759 | 2.629 | 1.543 |  |
| CPU time (min) | 4.58 | 4.06 | 5.83 | 5.13 | 5.18 |  |

The figures come from runs build/r41/a2_CORNER (`signoff sim signoff/swavelo.toml vco --corner CORNER`, and `signoff sim benches/crossings.toml vco --corner CORNER` for ss_cold and ff_hot_low), with settled points and the resized bank and varactor bias. The CPU times were taken on an Intel Xeon at 2.00 GHz shared with two other workers. The tightest rows are now range_pct at ff_hot_low and ff_cold (about 1% inside the limit) and the half span at ss_cold, where the reach above VCM is shortest.

Before the resizing, the same design read as below. The early columns come from the bench without presets, and the settled ones from the same bench with them.

| vco bench, schematic, design before | tt, early | tt, settled | ss_hot, early | ss_hot, settled | ff_cold, early | ff_cold, settled | Limit |
|---|---|---|---|---|---|---|---|
| f_low_ghz | 3.6060 | 3.6057 | 3.4259 | 3.4249 | 3.7612 | 3.7612 | at most 3.90 |
| f_high_ghz | 4.3960 | 4.3965 | 4.2606 | 4.2595 | 4.4840 | 4.4884 | 4.10 to 4.8 |
| overlap_min_steps | 1.819 | 1.812 | 1.414 | 1.425 | 2.101 | 2.159 | at least 0.25 |
| range_pct | 19.75 | 19.77 | 21.72 | 21.72 | 17.53 | 17.63 | at least 15 |
| varactor_span_min_steps | 2.896 | 2.885 | 2.511 | 2.522 | 3.113 | 3.162 | at least 1.25 |
| half_span_min_steps | 1.373 | 1.309 | 1.201 | 1.079 | 1.461 | 1.473 | at least 1.1 |
| kvco_mhz_per_v | 153.9 | 153.4 | 153.9 | 152.1 | 145.4 | 144.1 |  |
| f_centre_ghz | 4.0010 | 4.0011 | 3.8433 | 3.8422 | 4.1226 | 4.1248 |  |
| band_step_pct | 1.088 | 1.092 | 1.220 | 1.222 | 0.956 | 0.961 |  |
| lock_band, lock_vctrl_v | 9, 0.803 V | 9, 0.829 V | 12, 0.815 V | 12, 0.869 V | 5, 1.125 V | 5, 1.127 V |  |
| swing_min_v | 1.275 | 1.275 | 1.058 | 1.058 | 1.458 | 1.458 |  |
| current_ma | 4.103 | 4.102 | 3.440 | 3.438 | 4.942 | 4.943 |  |
| gate_residual_max_mv |  | 10.40 |  | 10.79 |  | 11.26 |  |
| gate_correction_max_mhz |  | 2.480 |  | 2.694 |  | 1.962 |  |
| CPU time (min) | 4.78 | 4.64 | 3.84 | 4.85 | 4.55 | 7.22 |  |

The settled points near VCM sit 1 to 7 MHz lower, so the reach below VCM shrinks and the reach above it grows. This made the half span at ss_hot fall from 1.201 to 1.079 band steps, below the specification's 1.1, while the other limited rows moved by under 3%. At ss_cold the early reading was already short (1.080, limited above VCM), and settling raised it to 1.202.

### Sizing for the settled half span

The half span is limited below VCM at ss_hot and above it at ss_cold, because the varactor's C-V transition moves up with temperature. We recorded each attempt with its figures (schematic, settled points):

| Attempt | Change | half_span_min_steps at ss_hot | at ss_cold | Other rows | Runs |
|---|---|---|---|---|---|
| 0 | design before (units 6.4×6.4, fixed MIM 10.8×10.8, divider 0.89 vdd) | 1.079 | 1.202 | met | build/r41/vco_ss_hot_settled, vco_ss_cold_settled |
| 1 | units 6.1×6.1 (step 9% smaller), fixed MIM 11.3×11.3 to keep the centre | 1.202 (up 1.61) | not run | f_centre_ghz 3.8412 at ss_hot against 3.8422 | build/r41/a1_ss_hot |
| 2 | as 1, with the divider's top resistor from 8 to 10 um (0.87 vdd, bias node 1.482 V at ss_hot against 1.519 V) | 1.288 | 1.235 | met at every corner | build/r41/a2_CORNER |

Attempt 1 left the reach above VCM at ss_hot 0.4 steps longer than the reach below it, so attempt 2 moved the C-V transition down by 37 mV, which traded about 0.09 steps at ss_hot for about the same at ss_cold. We kept attempt 2. Kvco at VCM stays within 1.5% of its earlier value at each corner, because the varactor devices were not changed. The smaller bank lowers range_pct by 1.5 to 1.9 points, to 15.99 at ff_hot_low. The start-up gain at ss_hot rose from 3.43 to 3.56 with the smaller units.

### Loop gain after the resizing

Kvco did not rise, so the pump's nominal product and the filter were kept. The model parameters and the trim table were regenerated from the settled tuning of the resized bank (`make params`, runs build/params/CORNER, then model/trim_table.py on their measured.json). The table keeps the codes of the lock bands at a count error of 0 (4 in band 9, 2 in band 12, 5 in band 5). In the model bench the bands of the three references lock with trim codes 2 to 6 at the three corners, and the band 0 case, whose curve is scaled to reach 121.9 MHz × 32, with code 7 (4 before). Its bandwidth is 2.20 to 2.36 MHz at the three corners, with 57.3 to 62.7 degrees of margin, and it does not enter the bandwidth rows.

| model bench, model on schematic block runs | tt, before | tt, after | ss_hot, before | ss_hot, after | ff_cold, before | ff_cold, after | Limit |
|---|---|---|---|---|---|---|---|
| bw_min_mhz | 1.941 | 1.842 | 1.753 | 1.868 | 2.006 | 2.070 | at least 1.5 |
| bw_max_mhz | 2.104 | 2.154 | 1.867 | 1.993 | 2.138 | 2.155 | at most 2.5 |
| pm_min_deg | 61.92 | 61.83 | 60.73 | 59.96 | 62.73 | 62.82 | at least 55 |
| lock_time_us | 41.64 | 41.53 | 41.84 | 41.72 | 41.61 | 41.51 | at most 45 |
| jitter_ps | 0.50 | 0.50 | 0.81 | 0.78 | 0.40 | 0.42 | at most 1.5 |
| trim codes of the three references | 5, 6, 2 | 5, 6, 2 | 2, 2, 3 | 3, 3, 2 | 7, 6, 4 | 6, 5, 4 | |

The after columns come from runs build/r41/model_CORNER (`signoff sim signoff/swavelo.toml model --corner CORNER`), and the before columns from the model analysis note. The logic bench at tt (run build/r41/logic_tt) fails only tap_change_no_runt, as before, with 30 cases.

### Bench cost

The last CI run spent 9.8, 9.5 and 11.2 CPU-minutes on the vco bench at tt, ss_hot and ff_cold, nearly all of it in 50 points of 9 ns read from 5 ns. Every row reads the 48 band points, and model/trim_table.py needs the two Kvco points when it is given a tuning.csv, so every point was kept and each one was shortened to the short start above. The earlier start read the frequency 5 ns in because the 1 mA kick took about 3 ns to build the swing, and the vctrl offset behind R4 was still decaying.

| vco bench, schematic | tt, before | tt, after | ss_hot, before | ss_hot, after | Limit |
|---|---|---|---|---|---|
| f_low_ghz | 3.6108 | 3.6119 | 3.4304 | 3.4313 | at most 3.90 |
| f_high_ghz | 4.4063 | 4.4068 | 4.2705 | 4.2709 | 4.10 to 4.8 |
| overlap_min_steps | 1.832 | 1.819 | 1.417 | 1.414 | at least 0.25 |
| range_pct | 19.85 | 19.83 | 21.82 | 21.80 | at least 15 |
| varactor_span_min_steps | 2.905 | 2.896 | 2.510 | 2.511 | at least 1.25 |
| half_span_min_steps | 1.406 | 1.371 | 1.214 | 1.200 | at least 1.1 |
| kvco_mhz_per_v | 155.1 | 154.7 | 157.1 | 154.7 | |
| f_centre_ghz | 4.0085 | 4.0093 | 3.8505 | 3.8511 | |
| band_step_pct | 1.094 | 1.092 | 1.227 | 1.225 | |
| lock_band, lock_vctrl_v | 9, 0.730 V | 9, 0.727 V | 12, 0.743 V | 12, 0.744 V | |
| swing_min_v | 1.277 | 1.276 | 1.061 | 1.059 | |
| common_mode_v | 0.643 | 0.642 | 0.600 | 0.599 | |
| current_ma | 4.093 | 4.101 | 3.428 | 3.439 | |
| CPU time (min) | 9.78 | 3.96 | 9.50 | 3.98 | |

The before columns are the last CI run. The after columns are runs build/s3d/vco_tt2 and build/s3d/vco_ss2, made with 11 to 12 ngspice runs on 8 cores. Six points at ss_hot in two decks run side by side took 78.6 CPU-seconds with the earlier start and 33.2 with the short start (run build/s3d/ratio_ss). All frequencies read about 1·10⁻⁴ higher, because the short start still holds a little of its fast settling, and the points near VCM read 2 to 3·10⁻⁴ lower without the vctrl offset. The half span falls by 0.035 band steps at tt and 0.014 at ss_hot. f_low and f_high move by 0.03% or less, range_pct by 0.1%, and the overlap and span by 0.7% or less. At ff_cold (run build/s3d/vco_ff) the bench took 5.14 CPU-minutes against 11.2, and read f_low_ghz 3.7676 against 3.7659, f_high_ghz 4.4952 against 4.4948, overlap 2.102 against 2.139, span 3.115 against 3.149 and half span 1.459 against 1.484 band steps.

The settled points add two runs of band 8 at each of the five control voltages, ten points against the bench's 50. The ngspice CPU time of the bench rose by 18 to 26% at the same corner (cpu.txt of runs build/r41/vco_ss_hot_before and vco_ss_hot_settled: 230 s before, and 59 s of calibration and 231 s of points after). The spur bench's two Kvco points now cost six, the loop bench's tuning runs three each, and each of the model bench's two tuning jobs adds two runs of band 8 at each control voltage of its share (before the shared calibration below). In the model bench at tt the tuning decks took 159 s for the points and 151 s for the calibration (blocks/cpu.txt of run build/r41/model_tt), where the block measurements took 3 to 4 CPU-minutes before. From these runs we estimate that a CI run, with six model runs, three vco and three spur runs, grows by about 20 CPU-minutes, which the last run's margin does not hold.

The model's block runs now calibrate once for both tuning jobs. The shape band's nine points run first, in two decks side by side, and calibrate band 8 at every control voltage of the plan, and the other 17 points then run in the two jobs with that calibration. This takes 44 runs in place of 50 (18 calibration runs in place of 22, and no calibration points added to the jobs). At tt every tuning frequency stayed the same to the hertz and every printed figure of the model bench other than its CPU times was unchanged, while the tuning decks took 245 CPU-seconds in place of 344 and the bench 8.38 CPU-minutes in place of 10.08 (blocks/cpu.txt of runs build/cpu_model_before and build/cpu_model_after). Part of that fall is the load on the machine, which moved between the two runs, and the run count gives about 45 s a corner.

The loop and agree benches try two or three bands at VCM for their preset, and the loop_gain bench four in its search. Each now calibrates only its first band and runs one point for each later band. At tt the loop bench's tuning went from nine runs to five (68 to 42 CPU-s) with every printed figure unchanged, and the loop_gain search from twelve runs to six (CI note).

## Design failures

- The first tank ran at 7.4 GHz. We had counted the devices and the bank but not the 1.33 pF that 1.2 nH needs at 4 GHz. The bank now carries a fixed MIM, and the core was enlarged (see below), which also replaced part of that MIM with device capacitance.
- A minimum-length tail gave 1.3 mA in band 0 and 1.9 mA in band 15 at ff_cold, because its drain voltage moves with the tank swing and its output resistance at L = 0.15 um is low. The tail and its diode were moved to L = 0.35 um, after which the current stays within 3% across the bands at ff_cold.
- With 80/280 pairs, an 8.5 um switch in bit 0 and a 3.5 mA tail, the start-up gain at ss_hot was 1.9. The bank had a Q of about 19 in band 0 at ss_hot, and the pairs ran at a gm/Id near 8. We widened the pairs to 140/440, the bit 0 switch to 56 um and the tail to about 4 mA, which gave 3.4.
- Frequencies moved about ±7% between corners, because the MIM held over three quarters of the tank. The larger core cut this to about −4% at ss_hot and +3% at ff_cold at band 8.
- With one gate bias the varactor gives Kvco at VCM about 1.4 times its mean over the control range. We tried two and three groups with staggered gate biases. This did not flatten the curve, because the tank swing already spreads each group over about ±0.5 V and no group can be biased above vdd.
- The first tuning runs drifted by 0.3% over 50 ns. The tank common mode drops by about 0.12 V when the oscillation starts, and the charge this puts on the varactor and bank coupling capacitors decays through their 20 to 40 kohm bias resistors with a time constant near 30 ns. The bench now starts the tank at its running common mode (0.65 V) and kicks it with a 100 ps current pulse. The 5 to 9 ns frequency is then within 0.04% of the value at 55 ns in band 8 at tt, and within 0.02% in band 0 at ss_hot.
- The tank-only copy in the core bench had no DC path, and the singular matrix corrupted the power-down current. Its centre tap is now held at 0.65 V.
- res_high_po is about 350 ohm/sq in these models, not 2 kohm/sq. All bias resistors here were sized against simulated values.
- The tuning points were read 2 to 9 ns after the kick, while the varactor gates still sat up to 31 mV below their bias node, and the points near VCM read up to 7 MHz high. The bench showed a half span of 1.201 at ss_hot, which was 1.079 with the gates settled. The deck now presets the gates (see settled points), and the bank and gate bias were sized again against the settled curves.

## Open items

- The core draws 4.1 mA at tt (7.4 mW), above its 6.3 mW budget.
- Phase noise is estimated in the noise note. The power-up check holds the tank at its common mode rather than oscillating.
- The preset reading at ff_cold is 1.1 MHz above a 400 ns run, from load and bank bias nodes that the deck does not preset.
