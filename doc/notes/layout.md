# Layout

The SCL divide-by-2 prescaler (scl_div2) is the one drawn analog block. Every other block stays schematic with its estimated wire loads. layout/scl_div2.tcl draws it in Magic from the kit's device generators and writes build/layout/scl_div2.mag and .gds (`make layout`). `make layout_plot` draws doc/plots/scl_div2_layout.png from the GDS with doc/plots/plot_layout.py. The drawn devices and sizes are exactly those of blocks/scl_div2.spice.

## Floorplan

The block is 49.0 × 59.7 µm (2,925 µm²) and is mirrored about a vertical axis, with the outp side on the left and the outn side on the right.

- The centre column holds the bias row (mirror diode, clock-bias diode and the power-down device) with the master tail directly beside it and the slave tail below. The two latches sit between the tails with their track-and-hold quads meeting at the centre, so the master-slave links are about 5 µm long. sp and sn cross over once on metal4.
- Each latch has its clock pair side by side under its quad and its two 1 kΩ loads beside it, fed from the side vdd rails.
- One substrate-tap ring encloses the whole column, with tap bars between each latch and its tail.
- The input coupling capacitors (10 × 10 µm) and their 10 kΩ resistors are placed as a mirrored pair on both sides of the column. The vbc hold capacitor is at the top right and the clock-bias pfets at the top left.
- Each CML-to-CMOS converter sits in a bottom corner: the 40 kΩ feedback resistor along the outer edge, the self-biased inverter with its park device, the two inverters and the header in their own n-well with taps, and the 7 × 7 µm coupling capacitor above them.
- The ports are labelled in the top cell: inp and inn on metal4, outp, outn, pd and vss on metal2, ibias and vdd on metal1.

## Checks

signoff/scl_div2.toml is the block's configuration of kind analog. It includes the locked limits, lists the drawn block with its layout and schematic, and runs the div2 bench (benches/div2.py) on the extracted netlist, which is capacitance only. The bench drives the block from a sine of 0.4 V on each side through 150 Ω per side, takes ibias from the bias block, loads outp with the first TSPC stage, the 3 fF route estimate and the output mux's 2 GHz gate, and sweeps from 3.0 to 8.0 GHz at 32 steps a cycle. A point passes when every outp and outn period is within half an input cycle of two input cycles and every cycle swings below 10% and above 90% of vdd. fmax_ghz is the highest point of the unbroken passing run from 3.0 GHz. tests/test_div2_check.py checks the measurement on made-up signals.

The planted fault fault_layout (tests/faults/scl_div2_missing_sn_via.patch) leaves out the via that brings sn to the master's right track gate. LVS catches it as a floating gate net.

## Results

From `signoff run` with a configuration identical to signoff/scl_div2.toml (`-j 1`), on the extracted layout. DRC is clean in Magic's full rules and in the kit's KLayout deck, and LVS matches 50 devices and 8 ports.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| prescaler_fmax (GHz) | 8.0 (sweep top) | 7.0 | 8.0 (sweep top) |

The area is 2,924.8 µm² and the extracted wiring capacitance (scl_div2.wiring_fF) is 259.1 fF. At ss, −40 °C and 1.71 V the drawn block divides up to 5.5 GHz (`--at temp=-40`). The schematic reaches 8.0 GHz at ss_hot and 6.0 GHz at ss, −40 °C.

## In the loop

signoff/swavelo.toml gives scl_div2 its layout key, so the vco, div, loop, spur, model and agree benches simulate the extracted block in place of its schematic. The schematic had no estimated loads inside the block, and the parents keep their route estimates from the tank to the prescaler (15 fF on each tank node, shared with the output buffer) and from the prescaler to the first TSPC stage (3 fF), because those routes lie outside the drawn cell.

The CI run of commit 862d75a (`.ci/run` on a clean clone, 2026-12-21) ran signoff/swavelo.toml with the extracted block and signoff/scl_div2.toml. Every row that was met before is still met, and the same rows stay open (settled_loop, logic_bench and the flow rows). The figures that moved most, against the CI run of commit db17624 (schematic prescaler with the earlier converter sizes), worst corner first:

| Row | Schematic (db17624) | Extracted (862d75a) |
|---|---|---|
| power at tt (mW) | 18.06 | 18.36 |
| range_high_edge, ss_hot (GHz) | 4.271 | 4.261 |
| range_low_edge, ff_cold (GHz) | 3.768 | 3.761 |
| oscillator_top, ff_cold (GHz) | 4.495 | 4.484 |
| lock_corners, ss_hot (ps) | 4.906 | 5.086 |
| static_error_loop, ss_hot (ps) | 7.74 | 7.69 |
| settled_loop, ss_hot (ps) | 3.17 | 3.01 |
| bandwidth_low, tt / ss_hot / ff_cold (MHz) | 1.94 / 1.75 / 2.01 | 1.92 / 1.87 / 1.96 |
| phase_margin, ss_hot (deg) | 60.73 | 60.49 |
| jitter, tt / ss_hot (ps) | 0.50 / 0.81 | 0.60 / 0.81 |
| model_agreement, ss_hot (%) | 13.92 | 13.82 |
| divider_fmax, every corner and temperature (GHz) | 5.5 | 5.5 |

The power rose by 0.3 mW with the wider converters. The oscillator reads about 0.25% lower with the drawn block's input wiring on the tank. The model rows move with the band and trim that the search picks at each reference after the tuning moved.

In that run signoff/scl_div2.toml ended SIGNOFF PASS: DRC clean, LVS matched, fmax 8.0, 7.0 and 8.0 GHz at tt, ss_hot and ff_cold, 259.1 fF of wiring, 2,924.8 µm², and fault_layout caught. CI took 38.9 minutes and 250.5 CPU-minutes of user time, half a minute over the budget of 250, against 242.4 for the run of db17624 without the drawn block. The same benches varied by up to 30% in CPU time between the two runs (the pump bench took 38.2 CPU-minutes here and 50.5 there with the same decks).

## Design failures

- **Shorts and an open in the first extraction.** The first extraction found three shorts and one open: the end of a 40 kΩ resistor touched the bottom vdd rail, a metal2 crossing over the tap vias of a self-biased inverter shorted sbp and sbn to vss, and the clock-bias diode's tap reached vss only through the substrate. Each was redrawn until LVS matched.
- **Drawn wiring too slow at ss_hot.** The first clean drawing divided only up to 5.0 GHz at ss_hot against the 5.0 GHz row, with 274.5 fF of wiring, while the schematic reached 8.0 GHz. Adding the extracted capacitance of one net group at a time to the schematic showed that the converter nodes (sbp alone, 6 fF, capped the block at 6.0 GHz) and the latch nodes cost the speed, and the clock and tail nets nothing. The latches were turned round so that the master-slave links fell from about 35 to 5 µm, the loads moved beside the quads, metal1 was kept to the wired ends of the device strips, and the converters were rebuilt compactly. The wiring fell to 247.5 fF (sp and sn 25.2 to 18.4 fF, mp and mn 17.7 to 11.0 fF, sbp 6.05 to 2.62 fF) and the block reached 6.0 GHz at ss_hot.
- **Drawn converters too slow at ss, −40 °C.** The drawn prescaler was too slow for the cold, slow corner. At ss, 1.71 V and −40 °C the extracted block divided at 4.4 GHz but failed at 4.8 GHz, with outp peaking at 1.34 V, while the schematic divided up to 6.0 GHz there. The limit was sbp and sbn, the outputs of the self-biased inverters in the CML-to-CMOS converters, which drive 2.6 fF of drawn wiring and the first inverter. The whole chain must divide up to 4.8 GHz at −40 °C, so we changed the converters:
  - The self-biased inverter was doubled to a 6 µm pfet and a 3 µm low-Vt nfet. Its header went from 12 µm to 24 µm (four fingers), which keeps it at 4x the inverter pfet.
  - The first inverter was made 4/2 µm like the output inverter, because ivp set the limit once sbp was fast enough. In scratch runs on the old wiring it gave more margin than 3/1.5 µm.

  The drawn block now divides up to 5.5 GHz at ss and −40 °C and fails at 6.0 GHz, where outp peaks at 1.45 V. At ss_hot it divides up to 7.0 GHz, up from 6.0 GHz, and at tt and ff_cold up to 8.0 GHz, the top of the sweep (see Results). The larger gate loads the coupling capacitor more, so acp keeps 83 to 85% of the latch swing where it kept 88 to 89% before. The extracted wiring grew from 247.5 to 259.1 fF.

  On the schematic the whole chain still divides up to 5.5 GHz, the top of the div bench sweep, at ss_hot and at its −40 and 125 °C points. The divider current at 4 GHz is 1.365 mA at ss_hot, about 0.1 mA above the 1.267 mA in the divider note (Results, first driver), because the wider inverters draw more current at their trip points.
