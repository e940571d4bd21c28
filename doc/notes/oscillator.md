# Oscillator

The oscillator is a complementary cross-coupled LC oscillator on the 1.2 nH coil. At 4.0 GHz the tank needs about 1.33 pF differential, which comes from the core's own devices, a 4-bit MIM bank with a fixed MIM part, an AC-coupled nfet varactor and the loads. We sized the bank for a band step of about 1.1% and the varactor for about three steps over the control range, so that every corner still covers 3.90 to 4.10 GHz. At tt band 8 sits at 3.975 GHz at VCM, and 4.000 GHz is reached in band 9 at vctrl = 0.72 V.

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

The last two rows come from the bench with the tail filter (runs build/h9/core2_CORNER). fast_start_us is the time from pd falling to the end of the fast start, and powerup_error_pct the largest deviation of the tail current from its settled value from 1.28 us after pd falls to 8 us, with the tank held at its common mode.

The tank common mode is 0.59 to 0.68 V, below vdd/2. The varactor, the bank and both loads are AC coupled, so this only matters for the headroom of the tail, which keeps about 0.55 V in band 0 at ss_hot.

## Varactor

Each side has an nfet_01v8 of 87/0.5 in 29 fingers, with its gate on the tank through a 26×26 MIM (about 1.37 pF) and its source and drain on vctrl. The gates are biased through 20 kohm from a res_high_po divider at 0.89 vdd, which draws 23 uA. A higher vctrl leaves less inversion charge under the gate, so the frequency rises with vctrl.

With the gates DC coupled to the tank at 0.63 V, the C-V transition would fall below vctrl = 0.3 V at every corner. The divider places it at VCM, and because it scales with vdd it follows VCM = vdd/2 across the supply corners.

| varactor_bench, schematic, small signal at 4 GHz | tt | ss_hot | ff_cold |
|---|---|---|---|
| C at vctrl = 0.3 V (fF, differential) | 143 | 144 | 141 |
| C at 0.9 V | 100 | 95 | 111 |
| C at 1.5 V | 45 | 45 | 45 |
| Q at 0.9 V | 102 | 102 | 110 |
| Q at 1.5 V | 28 | 31 | 27 |

In the oscillator the tank swing smooths this curve considerably.

## Cap bank

Bit k has 2^k MIM units of 6.4×6.4 (about 86 fF each) from each tank node to its switch node, and an nfet switch of 2^k × 56/0.15 between the two switch nodes. Each bit is inverted locally to drive its switch gate, so a band bit of 1 removes its units and band 15 is the fastest band. A second inverter biases the switch nodes through 40 kohm, to 0 V when the switch is on and to vdd when it is off. A fixed 10.8×10.8 MIM across the tank sets the band centre.

The switch Q of a bit is the voltage across its two units over the voltage across its switch at code 0, since both carry the same branch current.

| cap_bank_bench, schematic, 4 GHz | tt | ss_hot | ff_cold |
|---|---|---|---|
| bit 0 added capacitance (fF, differential) | 32.4 | 37.7 | 27.5 |
| bit 3 added capacitance (fF) | 263.5 | 307.3 | 223.7 |
| code 15 capacitance (fF) | 390 | 435 | 347 |
| code 0 capacitance (fF) | 883 | 1010 | 766 |
| switch Q | 68.6 | 41.0 | 142.6 |

## Tuning bench

benches/vco.py runs all 16 bands at vctrl = 0.3 V, VCM and 1.5 V, and band 8 at VCM ± 0.1 V for Kvco. Its deck comes from benches/oscillator_deck.py, which the spur bench also uses for its Kvco and which any command bench can run from its own run folder. The oscillator is loaded as in the top. The whole divider is connected and held in reset, so only the prescaler runs, as during the band search. The outbuf is on tap 0 and enabled, driving 100 fF. Every bias current comes from the bias block, and vctrl is driven through R4 and C4 as drawn in the loop filter (5 kohm of res_high_po and 1 pF of MIM) with its 30 fF route.

Each point of the vco bench is a 3.5 ns transient at a 5 ps step, with both prescaler latches set at time zero. The tank starts at 0.65 V on both nodes and gets a 100 ps current kick of 8 mA, which brings it near its full swing within 2 ns. vctrl is driven through 50 ohm in place of R4, because behind R4 the charge that the varactor moves while the tank starts holds vctrl about 10 mV high for tens of ns (13 mV at 4 ns in band 8 at ss_hot), which raises every point near VCM. The frequency is taken from the zero crossings of v(tankp) − v(tankn) from 2.0 to 3.5 ns, about six cycles. The spur bench uses the same short start (SHORT_START in the deck module). The loop bench's tuning runs keep the deck's defaults, which are R4, a 1 mA kick and a 9 ns run read from 5 ns. The vco bench splits its 50 points over two decks that run side by side, each looping with alterparam and reset.

| oscillator_deck.py | Use |
|---|---|
| `oscillator_deck(points, name, header, netlist, vdd, title, tank_cm, step, stop, save_from, kick, vctrl_ohms)` | deck text for a list of (band, vctrl) points, point k writing NAME_k.txt |
| `tune(points, name, run_dir, header, netlist, vdd, workers, measure_from, ...)` | runs the deck and returns, for each point, band, vctrl, f_hz, swing_v (peak differential), common_mode_v and current_a |
| `read_point(path, band, vctrl, measure_from)` | the same figures from one data file; a tank under 0.15 V peak fails |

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

| vco bench, schematic | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| f_low_ghz | 3.610 | 3.429 | 3.768 | at most 3.90 |
| f_high_ghz | 4.409 | 4.271 | 4.502 | 4.10 to 4.8 |
| overlap_min_steps | 1.83 | 1.42 | 2.14 | at least 0.25 |
| range_pct | 19.9 | 21.9 | 17.8 | at least 15 |
| varactor_span_min_steps | 2.90 | 2.51 | 3.15 | at least 1.25 |
| half_span_min_steps | 1.39 | 1.21 | 1.47 | at least 1.1 |
| kvco_mhz_per_v | 155 | 157 | 145 | |
| f_centre_ghz | 4.010 | 3.850 | 4.135 | |
| band_step_pct | 1.10 | 1.23 | 0.97 | |
| lock_band, lock_vctrl_v | 9, 0.73 V | 12, 0.75 V | 5, 1.04 V | |
| swing_min_v | 1.29 | 1.07 | 1.47 | |
| current_ma | 4.11 | 3.46 | 4.92 | |
| CPU time (min) | 9.8 | 6.9 | 8.8 | |

The figures come from `signoff sim signoff/swavelo.toml vco --corner CORNER` with the shared deck and the earlier 9 ns start (see the bench cost below). The CPU times were taken on a shared machine with about twice as many ngspice runs as cores. The unchanged bench took 5.0 minutes at tt on the same machine earlier, when it was less loaded, and a single point of both decks run side by side took 15.1 s (before) and 16.0 s (shared deck) of analysis time.

The tightest rows are the half span at ss_hot, where the MIM units grow and the step grows with them, and f_low at ff_cold (3.5% inside its limit).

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

## Design failures

- The first tank ran at 7.4 GHz. We had counted the devices and the bank but not the 1.33 pF that 1.2 nH needs at 4 GHz. The bank now carries a fixed MIM, and the core was enlarged (see below), which also replaced part of that MIM with device capacitance.
- A minimum-length tail gave 1.3 mA in band 0 and 1.9 mA in band 15 at ff_cold, because its drain voltage moves with the tank swing and its output resistance at L = 0.15 um is low. The tail and its diode were moved to L = 0.35 um, after which the current stays within 3% across the bands at ff_cold.
- With 80/280 pairs, an 8.5 um switch in bit 0 and a 3.5 mA tail, the start-up gain at ss_hot was 1.9. The bank had a Q of about 19 in band 0 at ss_hot, and the pairs ran at a gm/Id near 8. We widened the pairs to 140/440, the bit 0 switch to 56 um and the tail to about 4 mA, which gave 3.4.
- Frequencies moved about ±7% between corners, because the MIM held over three quarters of the tank. The larger core cut this to about −4% at ss_hot and +3% at ff_cold at band 8.
- With one gate bias the varactor gives Kvco at VCM about 1.4 times its mean over the control range. We tried two and three groups with staggered gate biases. This did not flatten the curve, because the tank swing already spreads each group over about ±0.5 V and no group can be biased above vdd.
- The first tuning runs drifted by 0.3% over 50 ns. The tank common mode drops by about 0.12 V when the oscillation starts, and the charge this puts on the varactor and bank coupling capacitors decays through their 20 to 40 kohm bias resistors with a time constant near 30 ns. The bench now starts the tank at its running common mode (0.65 V) and kicks it with a 100 ps current pulse. The 5 to 9 ns frequency is then within 0.04% of the value at 55 ns in band 8 at tt, and within 0.02% in band 0 at ss_hot.
- The tank-only copy in the core bench had no DC path, and the singular matrix corrupted the power-down current. Its centre tap is now held at 0.65 V.
- res_high_po is about 350 ohm/sq in these models, not 2 kohm/sq. All bias resistors here were sized against simulated values.

## Open items

- Kvco at VCM is 145 to 157 MHz/V, against 100 MHz/V in the loop plan. The loop gain has to be scaled to this (pump current or trim table), using the curves in tuning.csv.
- The core draws 4.1 mA at tt (7.4 mW), above its 6.3 mW budget.
- Phase noise is estimated in the noise note. The power-up check holds the tank at its common mode rather than oscillating.
- The crossings of corners (slow and cold, fast and hot at low supply) have not been run.
- The points at VCM are read before the varactor gates have settled, in the short start and in the earlier 9 ns start alike. When the tank starts, the mean voltage of both gates falls about 55 mV below its operating point (1.519 V at ss_hot) and recovers through the 20 kohm gate resistors and the bias divider with a time constant near 90 ns. The gates draw no DC current, so in steady state their mean is back at the operating point. Band 7 at VCM at ss_hot read 3.7608 GHz from 2.5 to 4.0 ns and 3.7557 GHz from 115 to 120 ns, still falling (run build/s3d/exp1_ss_hot_long7s, vctrl held through 50 ohm). A scratch bench (build/s3d/settled.py, run build/s3d/settled_ss) ran every point of the vco bench at ss_hot twice with the short start, once as it is and once with both gates preset 65 mV above their operating point, and took each frequency at the operating-point gate mean on a straight line through the two runs. The points at VCM come out 6.1 to 7.0 MHz lower, and those at 0.3 and 1.5 V 0.6 to 1.1 MHz lower. The settled curve gives half_span_min_steps 1.077 in band 7, against 1.200 from the bench and the limit of 1.1, while f_low, f_high, the overlap, the range and the span move by 0.5% or less. This is an estimate from one straight line a point, made at ss_hot only. A settled tuning curve needs the gates preset at their running mean or runs of several hundred ns, and the time constant of the gate bias also bears on the band search.
