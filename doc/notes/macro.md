# Macro

## Top netlist

The macro is the subckt swavelo in blocks/swavelo.spice. It holds two instances:

- xanalog, the analog top swavelo_analog, with every analog block on transistors.
- xlogic, the hardened logic swavelo_logic, built from the kit's sky130_fd_sc_hd cells.

They are joined by hold, div_rst, pd, band[3:0], trim[2:0], sel[1:0] and out_en from the logic, and by ref_clk, tap64 and lockwin from the analog top. tap32 stays inside the analog top, where it feeds the PFD. Bus bits are written name2 name1 name0, MSB first, in every SPICE port list.

The logic's SPICE subckt is generated. flow/netlist_spice.py reads the gate-level Verilog netlist of the flow and writes build/macro/swavelo_logic.spice, one instance a cell. The port order of each cell is taken from its .subckt line in the kit's SPICE library, VPWR and VPB are tied to vdd, and VGND and VNB to vss. Fill, tap and decap cells have no logic pins and are left out, so their leakage is not in the SPICE netlist. An assign between two nets merges them, and an assign between two ports (or a port and a constant) becomes a 0 V source, because a subckt cannot give one node two port names. The generator stops with the line number on an unknown cell, an unconnected cell input, a cell with other supply pins (KAPWR, VPWRIN, LOWLVPWR) or a line it cannot read.

`make macro` runs the generator on $(LOGIC_NETLIST), whose default is the flow's build/flow/swavelo_logic.v from `make flow`, and then takes a DC operating point of the whole macro with the kit's typical models. rst_n is held low and every other input is static, so every flip-flop has a defined state. The flow writes its netlist with power pins, and the module's own inout VDD and VSS ports become the subckt's vdd and vss. `make logic_netlist` writes a Yosys netlist to build/macro/swavelo_logic.v for the same check without the flow.

## Pins

| Port | Direction | Width | Description | Levels and load |
|---|---|---|---|---|
| vdd | supply | 1 | analog and logic supply | 1.8 V ±5% |
| vss | supply | 1 | ground | |
| ref_in | input | 1 | reference clock, 121.9 to 128.1 MHz | CMOS, about 200 ps edges. Drives one small inverter (0.84 / 1.68 µm) in the reference buffer |
| rst_n | input | 1 | asynchronous reset, active low | CMOS. Drives the three reset synchronisers of the logic |
| clk_out | output | 1 | 4.0, 2.0 or 1.0 GHz, or the reference in bypass | full swing into 100 fF, every cycle beyond 20% and 80% of vdd |
| cfg_clk | output | 1 | reference / 2, the clock of the register port | CMOS, from a logic flip-flop |
| reg_addr[2:0] | input | 3 | register address | CMOS, sampled on the rising edge of cfg_clk |
| reg_wdata[7:0] | input | 8 | register write data | CMOS, sampled on the rising edge of cfg_clk |
| reg_we | input | 1 | register write enable, active high | CMOS, sampled on the rising edge of cfg_clk |
| reg_rdata[7:0] | output | 8 | register read data of reg_addr | CMOS, registered on the rising edge of cfg_clk |
| lock | output | 1 | the loop is locked | CMOS status level, from the lock detector and the reference watchdog |
| cal_fail | output | 1 | the band search cannot reach the target, or the reference was lost during start-up | CMOS status level |

The register map is given in the logic note.

## Whole-macro check

`make macro LOGIC_NETLIST=build/macro/swavelo_logic.v` was run on 2026-12-21 with the Yosys netlist of the logic (1,387 cells, none of them fill, tap or decap, and no assign that needed a 0 V source). The operating point converged through dynamic gmin stepping with every block on its schematic and gave the figures below (run folder build/macro). Note that pd resets to 0, so the analog top is biased and running in reset, and the supply current is that of the running analog top.

| Node | Value |
|---|---|
| vdd supply current | 7.727 mA |
| pd, div_rst, out_en, cal_fail, cfg_clk, lock | below 10 nV |
| hold | 1.8 V |
| clk_out | 7.2 mV |

The run took 496 CPU-seconds of ngspice on an Intel Xeon Processor at 2.00 GHz shared with other work (8 cores, load about 10), so `make macro` is kept out of CI.

`make macro LOGIC_NETLIST=...` on the flow's netlist from the CI run of commit 2ce98eb (2026-12-22) first failed, because the netlist carries the module's inout VDD and VSS ports, which the generator wrote into the port list beside its own vdd and vss. The generator now takes them as the supplies, with a test case in that style (tests/cases/netlist_spice/power_ports.v). The conversion then gave 1,718 cells, with 6,881 fill, tap and decap cells left out. ngspice loaded the whole macro, but its operating point failed dynamic gmin, true gmin and source stepping and fell back to a transient operating point, which was stopped after 16 CPU-minutes without a result (run folder build/macro). flow/macro_check.py now refuses a transient operating point, as the power_down bench does. The whole-macro operating point on the flow's netlist is therefore not made, and it stands in signoff/pending (macro_flow_netlist_op).

## Power-down current

The power_down bench (benches/power_down.py) takes a DC operating point of swavelo_analog on transistors with pd high. Every block of the top has its own 0 V ammeter in its supply (the same metered copy of the top that the loop bench uses for its power by block), so the bench prints the current of each block beside the total. ref_in is low and the control inputs sit at the levels that the logic holds in power-down: hold high, div_rst high, out_en low, band 8, trim 4, tap 0. Each control input has its own source, so the figure is the vdd current of the analog top alone. The logic's leakage comes from the flow. The bench fails if ngspice falls back to a transient operating point, because that is not a DC solution (see below).

Schematic, with the drawn prescaler from its extracted layout, `signoff sim signoff/swavelo.toml power_down --corner CORNER` on 2026-12-21, 0.07 CPU-minutes a corner:

| Corner | Supply current with pd high (µA) | Largest block (µA) |
|---|---|---|
| tt | 0.030 | output buffer, 0.011 |
| ss_hot | 0.62 | output buffer, 0.20 |
| ff_cold | 0.0061 | output buffer, 0.0025 |

The CI run's figures are in the datasheet.

### Design failure: power-down leakage

The first power-down run drew 60.25 µA at tt and 52.82 µA at ss_hot, far above the leakage of about 600 transistors. Splitting the supply of every block gave two causes:

- The varactor's gate bias is a res_high_po divider from vdd to vss, which had no power-down switch and drew 22 µA at tt whatever pd did. A pfet switch of 20/0.15 µm now sits between vdd and the divider, with its gate on pd. Its drop at 22 µA is about 2 mV, which moves the gate bias by under 0.2% and the tuning by a fraction of a MHz.
- The divide chain was not reset in power-down, because the sequencer held div_rst low there. With the tank stopped, the div8 and div32 TSPC stages saw their clock held high, their precharged node drifted to mid-supply on leakage (0.88 V at tt), and each output stage conducted 19 µA. The sequencer now holds div_rst high while pd is set, and the logic bench checks it in its power-down case. In the model, tap64 then rises once to its reset level and stays there, which the model's power-down case allows.

At ff_cold the first deck's operating point failed gmin and source stepping, and ngspice's transient operating point gave 419 µA. The same point with the ammeters in place converged by gmin stepping and gave 0.006 µA, and a forced transient operating point of that deck gave a negative supply current of 3.98 mA, so the transient operating point is no DC solution here and the bench refuses it.

## Supply pushing

The pushing bench (benches/pushing.py) runs the oscillator deck at the 125 MHz lock point at 1.71, 1.80 and 1.89 V, with the control voltage held. The lock point is found the cheapest way. The logic's band search and the control voltage of 4.0 GHz are taken from the tuning that model/params holds for the corner, and the bench fails if the oscillator deck misses 4.0 GHz there by more than 0.6% (half a band step), because the parameters would then be stale. Each point is read with the varactor gates settled, as in the model's tuning runs (a 4 ns run read from 2.5 ns). pushing_mhz_per_v is the slope between the 1.71 and 1.89 V points. The whole supply moves, so the bias current, the tail current and the varactor's gate bias all follow it.

The figures come from the schematic, in runs of `signoff sim signoff/swavelo.toml pushing --corner CORNER --out build/sim_pushing2_CORNER` on 2026-12-21. Only tt is a row of the configuration, and the other corners were run once for this note.

| Corner | Band | vctrl (V) | 1.71 V (GHz) | 1.80 V (GHz) | 1.89 V (GHz) | Pushing (MHz/V) | CPU (min) |
|---|---|---|---|---|---|---|---|
| tt | 9 | 0.7934 | 4.0322 | 4.0002 | 3.9694 | −349.0 | 1.39 |
| ss_hot | 12 | 0.9077 | 3.9998 | 3.9725 | 3.9461 | −298.7 | 1.25 |
| ff_cold | 5 | 0.9064 | 4.0720 | 4.0355 | 3.9999 | −400.4 | 1.74 |

The frequency falls as the supply rises. The varactor's gate bias is 0.87 vdd, so a rise of the supply acts like a fall of vctrl by 0.87 times as much, which accounts for about 140 MHz/V at tt with the fitted Kvco of 164 MHz/V at the lock point. The rest (the tail current, which follows the supply through the bias block, and the loads) has not been split up. At tt the pushing is about 2.1 times Kvco, so 1 mV of supply ripple moves the oscillator as much as 2.1 mV on vctrl.
