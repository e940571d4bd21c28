# Logic flow

## Flow

The logic goes through the stock OpenROAD-flow-scripts flow on sky130hd, from rtl/ to a routed and filled layout. flow/run.sh runs it with flow/config.mk and the constraints in flow/swavelo_logic.sdc, then runs one OpenROAD session of its own for power at the typical corner. `make flow` leaves everything in build/flow, and the bench `flow` (benches/flow.py) runs the same script in its own run folder and reads its figures from the flow's reports.

- Synthesis reads rtl/*.sv with Yosys's built-in read_slang and runs `synth -noabc` before the flow's own abc pass, because without it the adders on sky130hd become ripple chains. Yosys and abc run with TMPDIR=/tmp.
- The flow repairs and reports at two corners in one session: slow (ss_100C_1v60) and fast (ff_n40C_1v95), both from the PDK's sky130_fd_sc_hd Liberty. Setup and hold are repaired with a margin of 0.1 ns.
- The core is sized for 25% utilisation with a placement density of 0.40. At 35% and 0.55 (build/exp_a, 2026-12-21) the detailed router started from 868 violations and took 9.7 minutes, against 689 and 6.3 minutes at 25% and 0.40 (build/exp_b, the same day).
- The clock trees are built from clkbuf_4 and clkbuf_8 rather than the platform's clkbuf_16, which took 12% off the power at tt.
- OR_SEED = 1 is the flow's only seed, and the flow runs on 2 threads. Two runs of the same tree (build/flow and build/flow_sim) gave the same figures.
- After the flow's final report, flow/corner_slack.tcl writes the worst setup and hold slack at each corner and the period of each clock (6_corner_slack.rpt), in the same session and with the same extracted parasitics. The flow's own report gives only the worst over both corners, and the bench checks that the two agree to 1 ps.
- flow/power_tt.tcl reads the final database, its SDC and SPEF with the tt_025C_1v80 Liberty, reports power and writes the gate netlist with power pins.

The flow's `make lvs` fails as installed and is not called. The figures are the flow's own, since the logic has no sign-off configuration of kind block that would extract and time the layout again.

| Output | Path (under build/flow) |
|---|---|
| Gate netlist with power pins (VDD, VSS), every placed cell | swavelo_logic.v |
| Gate netlist from the flow, without physical-only cells | results/sky130hd/swavelo_logic/base/6_final.v |
| Layout | results/sky130hd/swavelo_logic/base/6_final.gds, 6_final.odb |
| Worst slack at each corner, clock periods | reports/sky130hd/swavelo_logic/base/6_corner_slack.rpt |
| Power at tt | reports/sky130hd/swavelo_logic/base/6_power_tt.rpt |

## Constraints

| Clock | Source | Period (ns) | Basis |
|---|---|---|---|
| ref_clk | port ref_clk | 7.8 | 128.1 MHz, the highest reference |
| cfg_clk | divider register output, generated from ref_clk, divide by 2 | 15.6 | the logic clock at the highest reference |
| tap64 | port tap64 | 13.3 | 4.8 GHz over 64 |

A derate of 5% is applied early (0.95) and late (1.05) on every cell and net delay.

Ports are driven by sky130_fd_sc_hd__buf_4 and every output is loaded with 10 fF.

- The register port (reg_addr, reg_wdata, reg_we, reg_rdata) and the outputs to the analog blocks are timed against cfg_clk, with 4.0 ns of input or output delay outside the block and a minimum of 0. cfg_clk itself leaves the block as a clock and has no output delay.
- lockwin is timed from the falling edge of ref_clk with 0 to 1.5 ns outside, because the detector changes it just after that edge and one flop on cfg_clk samples it on the next rising edge.

Crossings between the reference clocks (ref_clk, cfg_clk) and tap64 are asynchronous. Rather than cutting them with a false path or clock groups, we keep a bound on each:

- every path between the two groups has `set_max_delay -ignore_clock_latency` of one reference period (7.8 ns) and no hold check. This covers the two-flop synchronisers (window, active, lost, the reference / 8 toggle), the count bus, which is held steady whenever the logic reads it, and the watchdog's flag, which gates the lock and cal_fail pins directly.
- rst_n is asserted asynchronously and released through a reset_sync in each domain, so it has the same bound from the port and no hold check.

## Results

Every figure below comes from the run `signoff sim signoff/swavelo.toml flow --out build/flow_sim` on 2026-12-21 (flow folder build/flow_sim/spec/flow/tt/flow), on commit 0f967fc with the flow rows still pending. `make flow` on the same tree (build/flow) gave the same figures.

| Figure | Slow | Fast | Bench figure |
|---|---|---|---|
| Setup slack (ns) | 0.868 | 2.790 | setup_slack_ns = 0.8678 |
| Hold slack (ns) | 0.331 | 0.140 | hold_slack_ns = 0.1399 |

| Figure | Value |
|---|---|
| Route violations after detailed routing | 0 |
| Derate, early and late | 5% |
| Die area | 61,447 µm² (247.9 µm square) |
| Cells (without tap and fill cells) | 1,677 |
| Power at tt | 1.40 mW |

The worst setup path at the slow corner ends at the hold output. The worst hold check at the fast corner is at a register of the register port (registers.pd), and at the slow corner it is the removal of a register's asynchronous reset.

Power at tt assumes 0.1 transitions per logic clock cycle (6.4 million per second at 64 MHz) on every net that is not a clock, while the clocks run at their constrained rates (ref_clk 128.1 MHz, cfg_clk 64.1 MHz, tap64 75.2 MHz). Of the 1.40 mW, the registers take 0.67 mW, most of it internal power at their clock pins, the clock trees 0.50 mW and the combinational logic 0.22 mW. This is nearly three times the 0.5 mW that the power budget gives the logic. Note that tap64 runs at 62.5 MHz in lock at 4.0 GHz, so its share here is high by a fifth. With the platform's clkbuf_16 trees the total was 1.58 mW (the flow bench's run of 63c4e01 the same day, in a build/flow_sim since replaced).

The flow took 12.0 minutes of wall time and 20.08 CPU-minutes (bench_cpu_min) on an Intel(R) Xeon(R) Processor @ 2.00GHz shared with other jobs. The run of 63c4e01, with the larger clock buffers, took 12.6 minutes and 15.35 CPU-minutes, so the CPU time follows the machine's load. Global routing took 2.9 minutes, of which 2.6 went to pin access, and detailed routing 6.9 minutes. The slowest run so far, at 35% utilisation, took 14.9 minutes, and the bench allows 40.

## Failures

- **Tree skipped on cfg_clk** (first run, build/flow on 2026-12-21, later deleted). We put a clock buffer after the divider register before the tree was built, to move the generated clock off the register's own output. The tree builder took the buffer as an existing tree and skipped the net (CTS-0105), so 196 registers hung on one clkbuf_4, with 198 slew violations at the end. The flow also named the buffer with a number appended, so the constraints never found it. Fix: the buffer was dropped. With the generated clock on the register's output, this version of the tree builder built the cfg_clk tree (17 buffers) without stopping.
- **NaN power**. `set_power_activity -activity` against the generated cfg_clk gave NaN, since its period reads zero until the generated clocks are updated. Fix: the power step updates the generated clocks and gives the activity as a density per ns.
