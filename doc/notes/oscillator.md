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

The tail gate is filtered, because flicker noise of the small mirror devices reached the tank as common-mode current and from there its frequency (noise note, oscillator noise). A 1 Mohm res_xhigh_po resistor feeds the tail gate from the pfet diode, and a 10 pF pfet gate capacitor holds it to vdd, for a pole near 13 kHz. Such a pole would take tens of microseconds to settle after power-up, during the band search, so xmfast shorts the resistor for 1.0 to 2.5 us after pd falls. The pd pull-up xmoffp is 1/1 to keep its leakage out of the tail (see Design failures).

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

The last two rows come from the bench with the tail filter. fast_start_us is the time from pd falling to the end of the fast start, and powerup_error_pct the largest deviation of the tail current from its settled value from 1.28 us after pd falls to 8 us, with the tank held at its common mode. The table predates the smaller bank units and the lower varactor bias. With them the start-up gain is 4.95 at tt and 3.56 at ss_hot, with 1.30 and 1.10 V of amplitude (vco_core_bench, schematic), and ff_cold was not run again.

The tank common mode is 0.59 to 0.68 V, below vdd/2. The varactor, the bank and both loads are AC coupled, so this only matters for the headroom of the tail, which keeps about 0.55 V in band 0 at ss_hot.

## Varactor

Each side has an nfet_01v8 of 87/0.5 in 29 fingers, with its gate on the tank through a 26×26 MIM (about 1.37 pF) and its source and drain on vctrl. The gates are biased through 20 kohm from a res_high_po divider at 0.87 vdd (1.48 V at 1.71 V), which draws about 22 uA. A 20/0.15 µm pfet between vdd and the divider, with its gate on pd, turns the divider off in power-down. Its drop of about 2 mV at 22 uA moves the gate bias by under 0.2% (Macro note, section Power-down current). With it the band edges at tt moved by 0.1 MHz and half_span_min_steps from 1.569 to 1.577 (`make tuning` before and after, 2026-12-21, schematic), so model/params were not fitted again. A higher vctrl leaves less inversion charge under the gate, so the frequency rises with vctrl.

With the gates DC coupled to the tank at 0.63 V, the C-V transition would fall below vctrl = 0.3 V at every corner. The divider places it near VCM, and because it scales with vdd it follows VCM = vdd/2 across the supply corners. The transition moves up with temperature, so the settled reach below VCM is shortest at ss_hot and the reach above it at ss, −40 °C. The divider was lowered from 0.89 vdd to balance the two (see Design failures).

| varactor_bench, schematic, small signal at 4 GHz | tt | ss_hot | ff_cold |
|---|---|---|---|
| C at vctrl = 0.3 V (fF, differential) | 143 | 144 | 141 |
| C at 0.9 V | 92 | 89 | 102 |
| C at 1.5 V | 45 | 45 | 45 |
| Q at 0.9 V | 89 | 92 | 97 |
| Q at 1.5 V | 28 | 30 | 27 |

The figures are for the present divider at 0.87 vdd.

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

The figures are for the present 6.1×6.1 units and 11.3×11.3 fixed MIM.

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

The deck leaves out the 15 fF tank wire loads that the analog top places on tankp and tankn, as the loop bench's tuning runs did. With them every frequency fell by about 0.3% (f_high_ghz 4.395 at tt) and lock_vctrl_v moved by 0.1 V, so the bench's frequencies are about 0.3% above those of the analog top.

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

We checked the method against one long run a corner in the band nearest 4 GHz at VCM, on the design before the resizing (see Design failures). Each was started without a preset, run for 400 ns and read over 5 ns windows (schematic). The early and preset readings are vco bench runs without and with the presets.

| Band at VCM, schematic | tt, band 9 | ss_hot, band 7 | ff_cold, band 5 |
|---|---|---|---|
| early reading, 2.0 to 3.5 ns, no preset (GHz) | 4.01027 | 3.75412 | 3.98018 |
| preset reading, 2.0 to 3.5 ns (GHz) | 4.00718 | 3.74733 | 3.97926 |
| long run at 392 to 397 ns (GHz) | 4.00631 | 3.74694 | 3.97812 |
| early less long (MHz) | 3.96 | 7.18 | 2.06 |
| preset less long (MHz) | 0.87 | 0.39 | 1.14 |
| gate mean less bias node, 392 to 397 ns (mV) | 0.33 | 1.52 | 0.25 |

In the long runs the gate mean reaches its bias node after 110 to 230 ns and stays within 2 mV of it, moving less than 0.6 mV over the last 80 ns. The frequency still falls 0.2 to 0.4 MHz after that. The loads and the bank settle too. At ff_cold the prescaler's input bias falls 20 mV and the buffer's gate bias 16 mV within about 70 ns, and the switch nodes recover about 11 mV within 100 ns, while at tt they move 5 mV or less. The preset readings are 0.4 to 1.1 MHz (0.01 to 0.03 band steps) above the long runs, more than the gate residue explains. The offset is nearly the same across the band, so it hardly moves the spans. A second long run at ff_cold in band 5 at 1.5 V (300 ns) reads 4.04121 GHz against 4.04252 GHz preset, and the reach above VCM differs by 0.17 MHz (0.004 band steps) between the two. We preset only the gates.

## Results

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

The figures come from `signoff sim signoff/swavelo.toml vco --corner CORNER`, and `signoff sim benches/crossings.toml vco --corner CORNER` for ss_cold and ff_hot_low, with settled points. The CPU times were taken on an Intel Xeon at 2.00 GHz shared with two other workers. The tightest rows are range_pct at ff_hot_low and ff_cold (about 1% inside the limit) and the half span at ss_cold, where the reach above VCM is shortest.

## Loop gain

Kvco did not rise with the resized bank (see Design failures), so the pump's nominal product and the filter were kept. The model parameters and the trim table were regenerated from the settled tuning of the resized bank (`make params`, then model/trim_table.py on their measured.json). The table keeps the codes of the lock bands at a count error of 0 (4 in band 9, 2 in band 12, 5 in band 5). In the model bench the bands of the three references lock with trim codes 2 to 6 at the three corners, and the band 0 case, whose curve is scaled to reach 121.9 MHz × 32, with code 7 (4 before). Its bandwidth is 2.20 to 2.36 MHz at the three corners, with 57.3 to 62.7 degrees of margin, and it does not enter the bandwidth rows.

| model bench, model on schematic block runs | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| bw_min_mhz | 1.842 | 1.868 | 2.070 | at least 1.5 |
| bw_max_mhz | 2.154 | 1.993 | 2.155 | at most 2.5 |
| pm_min_deg | 61.83 | 59.96 | 62.82 | at least 55 |
| lock_time_us | 41.53 | 41.72 | 41.51 | at most 45 |
| jitter_ps | 0.50 | 0.78 | 0.42 | at most 1.5 |
| trim codes of the three references | 5, 6, 2 | 3, 3, 2 | 6, 5, 4 | |

The figures come from `signoff sim signoff/swavelo.toml model --corner CORNER`. Before the resizing the same bench read as in the model analysis note (bw_min_mhz 1.941, 1.753 and 2.006, pm_min_deg 61.92, 60.73 and 62.73). The logic bench at tt fails only tap_change_no_runt, as before, with 30 cases.

## Bench cost

Each vco bench point runs the short start above. The earlier start read the frequency 5 ns in, because the 1 mA kick took about 3 ns to build the swing and the vctrl offset behind R4 was still decaying, and the last CI run before the change spent 9.8, 9.5 and 11.2 CPU-minutes on the bench at tt, ss_hot and ff_cold. With the short start (on the design before the resizing, schematic) it took 3.96, 3.98 and 5.14 CPU-minutes. All frequencies read about 1·10⁻⁴ higher, because the short start still holds a little of its fast settling, and the points near VCM read 2 to 3·10⁻⁴ lower without the vctrl offset. The half span fell by 0.035 band steps at tt and 0.014 at ss_hot, f_low and f_high moved by 0.03% or less, range_pct by 0.1%, and the overlap and span by 0.7% or less. At ff_cold the half span read 1.459 against 1.484 band steps.

The settled points add two runs of band 8 at each of the five control voltages, ten points against the bench's 50. The ngspice CPU time of the vco bench rose by 18 to 26% at the same corner (at ss_hot 230 s before, and 59 s of calibration and 231 s of points after).

The model's block runs calibrate once for both tuning jobs. The shape band's nine points run first, in two decks side by side, and calibrate band 8 at every control voltage of the plan, and the other 17 points then run in the two jobs with that calibration. This takes 44 runs in place of 50 (18 calibration runs in place of 22). At tt every tuning frequency stayed the same to the hertz and every printed figure of the model bench other than its CPU times was unchanged, while the tuning decks took 245 CPU-seconds in place of 344 and the bench 8.38 CPU-minutes in place of 10.08. Part of that fall is the load on the machine, which moved between the two runs, and the run count gives about 45 s a corner.

The loop and agree benches try two or three bands at VCM for their preset, and the loop_gain bench four in its search. Each calibrates only its first band and runs one point for each later band. At tt the loop bench's tuning went from nine runs to five (68 to 42 CPU-s) with every printed figure unchanged, and the loop_gain search from twelve runs to six (CI note).

## Design failures

- **Tank at 7.4 GHz.** The first tank ran at 7.4 GHz. We had counted the devices and the bank but not the 1.33 pF that 1.2 nH needs at 4 GHz. The bank now carries a fixed MIM, and the core was enlarged, which also replaced part of that MIM with device capacitance.
- **Tail current moved with the band.** A minimum-length tail gave 1.3 mA in band 0 and 1.9 mA in band 15 at ff_cold, because its drain voltage moves with the tank swing and its output resistance at L = 0.15 um is low. The tail and its diode were moved to L = 0.35 um, after which the current stays within 3% across the bands at ff_cold.
- **Start-up gain short at ss_hot.** With 80/280 pairs, an 8.5 um switch in bit 0 and a 3.5 mA tail, the start-up gain at ss_hot was 1.9. The bank had a Q of about 19 in band 0 at ss_hot, and the pairs ran at a gm/Id near 8. We widened the pairs to 140/440, the bit 0 switch to 56 um and the tail to about 4 mA, which gave 3.4.
- **Frequency spread over corners.** Frequencies moved about ±7% between corners, because the MIM held over three quarters of the tank. The larger core cut this to about −4% at ss_hot and +3% at ff_cold at band 8.
- **Staggered varactor biases.** With one gate bias the varactor gives Kvco at VCM about 1.4 times its mean over the control range. We tried two and three groups with staggered gate biases. This did not flatten the curve, because the tank swing already spreads each group over about ±0.5 V and no group can be biased above vdd.
- **Tuning drift after start.** The first tuning runs drifted by 0.3% over 50 ns. The tank common mode drops by about 0.12 V when the oscillation starts, and the charge this puts on the varactor and bank coupling capacitors decays through their 20 to 40 kohm bias resistors with a time constant near 30 ns. The deck now starts the tank at its running common mode (0.65 V) and kicks it with a 100 ps current pulse. The 5 to 9 ns frequency is then within 0.04% of the value at 55 ns in band 8 at tt, and within 0.02% in band 0 at ss_hot.
- **No DC path in the core bench.** The tank-only copy in the core bench had no DC path, and the singular matrix corrupted the power-down current. Its centre tap is now held at 0.65 V.
- **res_high_po sheet resistance.** res_high_po is about 350 ohm/sq in these models, not 2 kohm/sq. All bias resistors here were sized against simulated values.
- **pd pull-up leakage.** A 2/0.15 pd pull-up on the tail gate leaked enough through the 1 Mohm resistor to set the tail 2% low at ss_hot. It is now 1/1.
- **Stand-in loads in the tuning decks.** Before the shared deck, the vco bench loaded the tank with the prescaler and a stand-in gate for the first TSPC stage and drove vctrl through 5.5 kohm, and the spur bench used MIM and gate stand-ins for the divider and buffer inputs. With the real loads the vco bench at tt read half_span_min_steps 1.392 instead of 1.399, kvco_mhz_per_v 154.9 instead of 155.1 and lock_vctrl_v 0.727 instead of 0.724 V, with the other rows the same to the printed digit, and a point cost about 6% more CPU time for the held TSPC chain. The spur bench's Kvco at tt moved from 148.1 to 154.9 MHz/V (ref_spur_dbc from −77.45 to −77.07 dBc, same pump figures).
- **Points read before the gates settled.** The tuning points were read 2 to 9 ns after the kick, while the varactor gates still sat up to 31 mV below their bias node, and the points near VCM read up to 7 MHz high. The bench showed a half span of 1.201 at ss_hot, which was 1.079 with the gates settled, below the specification's 1.1. At ss_cold the early reading was already short (1.080, limited above VCM), and settling raised it to 1.202. The deck now presets the gates (see settled points), and the bank and gate bias were sized again against the settled curves (next entry).
- **Settled half span short at ss_hot.** The half span is limited below VCM at ss_hot and above it at ss_cold, because the varactor's C-V transition moves up with temperature. With 6.4×6.4 units, a 10.8×10.8 fixed MIM and the divider at 0.89 vdd it was 1.079 at ss_hot and 1.202 at ss_cold. Units of 6.1×6.1 (step 9% smaller) with an 11.3×11.3 fixed MIM to keep the centre gave 1.202 at ss_hot, but left the reach above VCM 0.4 steps longer than the reach below it. The divider's top resistor was then lengthened from 8 to 10 um (0.87 vdd, bias node 1.482 V at ss_hot against 1.519 V), which moved the C-V transition down by 37 mV and traded about 0.09 steps at ss_hot for about the same at ss_cold. The half span is now 1.288 at ss_hot and 1.235 at ss_cold, with every other row met at every corner. Kvco at VCM stays within 1.5% of its earlier value at each corner, because the varactor devices were not changed. The smaller bank lowered range_pct by 1.5 to 1.9 points, to 15.99 at ff_hot_low, and raised the start-up gain at ss_hot from 3.43 to 3.56.
- **Settled points too costly for CI.** With the settled points, the spur bench's two Kvco points cost six runs, the loop bench's tuning runs three each, and each of the model bench's two tuning jobs two runs of band 8 at each control voltage of its share. In the model bench at tt the tuning decks took 159 s for the points and 151 s for the calibration, where the block measurements took 3 to 4 CPU-minutes before, and a CI run would have grown by about 20 CPU-minutes, which the last run's margin did not hold. The calibration is now shared within a bench (see Bench cost).

## Open items

- The core draws 4.1 mA at tt (7.4 mW), above its 6.3 mW budget.
- Phase noise is estimated in the noise note. The power-up check holds the tank at its common mode rather than oscillating.
- The preset reading at ff_cold is 1.1 MHz above a 400 ns run, from load and bank bias nodes that the deck does not preset.
