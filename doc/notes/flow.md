# Logic flow

## Flow

The logic goes through the stock OpenROAD-flow-scripts flow on sky130hd, from rtl/ to a routed and filled layout. flow/run.sh runs it with flow/config.mk and the constraints in flow/swavelo_logic.sdc, then runs one OpenROAD session of its own for power at the typical corner. `make flow` leaves everything in build/flow, and the bench `flow` (benches/flow.py) runs the same script in its own run folder and reads its figures from the flow's reports.

- Synthesis reads rtl/*.sv with Yosys's built-in read_slang and runs `synth -noabc` before the flow's own abc pass, because without it the adders on sky130hd become ripple chains. Yosys and abc run with TMPDIR=/tmp.
- The flow repairs and reports at two corners in one session: slow (ss_100C_1v60) and fast (ff_n40C_1v95), both from the PDK's sky130_fd_sc_hd Liberty. Setup and hold are repaired with a margin of 0.1 ns.
- The core is sized for 25% utilisation with a placement density of 0.40. At 35% and 0.55 (build/exp_a, 2026-12-21) the detailed router started from 868 violations and took 9.7 minutes, against 689 and 6.3 minutes at 25% and 0.40 (build/exp_b, the same day).
- The clock trees are built from clkbuf_4 and clkbuf_8 rather than the platform's clkbuf_16, which took 12% off the power at tt.
- Detailed routing reuses the pin access that global routing computed (`-no_pin_access` in DETAILED_ROUTE_ARGS, which replaces the flow's default arguments, so these are restated with OR_SEED = 1). A diode that antenna repair adds after detailed routing has no access points, so flow/detail_route_pre.tcl (PRE_DETAIL_ROUTE_TCL) wraps detailed_route and drops `-no_pin_access` from every pass after the first.
- OR_SEED = 1 is the flow's only seed, and the flow runs on 1 thread, whose stages took less CPU time than with 2 in build/r3b (see Run time). Two runs of the same tree (build/flow and build/flow_sim) gave the same figures before these two changes.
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

Every figure below comes from the run `signoff sim signoff/swavelo.toml flow --out build/flow_final` on 2026-12-21 (flow folder build/flow_final/spec/flow/tt/flow), on commit 1e758ff. build/r0, the flow before these changes on commit 2defc58, and build/r1a gave the same figures, and so did the flow bench in the CI run of commit 2ce98eb on 2026-12-22 (14.4 minutes of wall time and 14.1 CPU-minutes, the last bench of the run to end).

| Figure | Slow | Fast | Bench figure |
|---|---|---|---|
| Setup slack (ns) | 0.858 | 2.784 | setup_slack_ns = 0.8577 |
| Hold slack (ns) | 0.270 | 0.111 | hold_slack_ns = 0.111 |

| Figure | Value |
|---|---|
| Route violations after detailed routing | 0 |
| Derate, early and late | 5% |
| Logic clock, tap64 clock as timed | 15.6 ns, 13.3 ns |
| Die area | 62,121 µm² (249.2 µm square) |
| Cells (without tap and fill cells) | 1,718 |
| Power at tt | 1.42 mW |

The worst setup path at each corner ends at the hold output. The worst hold check at both corners is the removal of the asynchronous reset of a register of the search timer (search.timer[1]).

Power at tt assumes 0.1 transitions per logic clock cycle (6.4 million per second at 64 MHz) on every net that is not a clock, while the clocks run at their constrained rates (ref_clk 128.1 MHz, cfg_clk 64.1 MHz, tap64 75.2 MHz). Of the 1.42 mW, the registers take 0.67 mW, most of it internal power at their clock pins, the clock trees 0.51 mW and the combinational logic 0.23 mW. This is nearly three times the 0.5 mW that the power budget gives the logic. Note that tap64 runs at 62.5 MHz in lock at 4.0 GHz, so its share here is high by a fifth. With the platform's clkbuf_16 trees the total was 1.58 mW (the flow bench's run of 63c4e01 on 2026-12-21).

The flow took 15.4 minutes of wall time and 15.35 CPU-minutes (bench_cpu_min) on an Intel(R) Xeon(R) Processor @ 2.00GHz shared with other jobs, with build/r0 running beside it. Global routing took 4.1 minutes, of which 3.7 went to pin access, and detailed routing 8.8 minutes. This is still about twice the 8 CPU-minutes that CI has room for (see Run time). This is the slowest run so far, and the bench allows 40 minutes.

The flow bench on the sequencer with the 512-cycle wait for lock (`signoff sim signoff/swavelo.toml flow --out build/logic_flow`, 2026-12-22, one diode added after detailed routing) met every row. Its setup slack was 0.861 ns (slow) and 2.787 ns (fast), its hold slack 0.390 ns (slow) and 0.158 ns (fast, at registers.band_override[3]). There were no route violations. The die was 63,199 µm² with 1,745 cells, and the power at tt 1.434 mW. It took 18.27 CPU-minutes (bench_cpu_min) and 19.0 minutes of wall time, close to half the bench's 40-minute time-out, with other jobs on the machine.

## Run time

CI has room for about 8 CPU-minutes of flow, and the run of 0f967fc took 20.08. We measured each change with the flow bench (`signoff sim signoff/swavelo.toml flow --out build/NAME`) on 2026-12-21, one or two runs at a time on the shared machine, and read the stage times in the flow's logs. CPU time on this machine moves with its load by some tens of percent, so small differences mean little.

Almost all of the time goes to routing. In build/r1a, pin access before global routing took 4.4 CPU-minutes (2.2 minutes of wall time), and detailed routing 7.8 CPU-minutes over six passes (851, 477, 435, 158, 2 and 0 violations). The first three passes reroute the whole block and take about 2 CPU-minutes each. Everything else, from synthesis to the power step and with the rest of global routing, took about 3.5 CPU-minutes.

| Run folder | Setting | Wall (min) | CPU (min) | Rows |
|---|---|---|---|---|
| build/flow_sim | before (on 0f967fc), 25% utilisation, 2 threads | 12.0 | 20.08 | met |
| build/r0 | before, on this branch's base 2defc58 | 11.8 | 19.05 | met |
| build/r1a | `-no_pin_access` in detailed routing | 10.2 | 15.65 | met |
| build/r1b | 1 thread, without r1a's change | stopped | | |
| build/r2a | r1a and MIN_ROUTING_LAYER = met2 | stopped | | |
| build/r2b | r1a and 15% utilisation, density 0.30 | 9.2 | 14.44 | met |
| build/r3a | r1a and CTS_ARGS with `-apply_ndr none` | stopped | | |
| build/r3b | r1a and 1 thread | stopped | | |
| build/r4a | r1a and a global routing adjustment of 0.6 on met1 | 8.0 | | failed |
| build/flow_final | r1a and 1 thread, on 1e758ff | 15.4 | 15.35 | met |

- **Pin access once** (build/r1a). Detailed routing repeated the pin access of global routing, about 2 minutes of wall time. With `-no_pin_access` it starts from the access points in the database. Its figures were the same as those of build/r0, the flow before any change on the same commit, to the last digit.
- **One thread** (build/r1b, build/r3b). With 1 thread, pin access took 2.6 CPU-minutes in build/r3b against 4.4 in build/r1a, and the first two passes of detailed routing 1.4 and 1.3 against 1.8 and 2.1, with the same violation counts. We stopped both runs to free their slot once these stage times were in, r1b after the first pass of detailed routing and r3b in its third. The whole run with 1 thread (build/flow_final, beside build/r0) then took 15.35 CPU-minutes against 15.65 for build/r1a, with pin access at 3.7 and detailed routing at 8.8 CPU-minutes, and 15.4 minutes of wall time against 10.2. Under load the gain of one thread is within the noise, and it costs 5 minutes of wall time.
- **Signals above met1** (build/r2a). The first pass of detailed routing had 2,271 violations at 90%, against 698 at the end of r1a's first pass, so we stopped it.
- **More whitespace** (build/r2b). At 15% utilisation and a density of 0.30, pin access took 3.4 CPU-minutes, but detailed routing still started from 809 violations and took 7.4. The 1.2 CPU-minutes saved cost a die of 102,039 µm² instead of 62,121 µm² in build/r1a, so we kept 25%.
- **Clock nets without the tree's wide spacing** (build/r3a). The tree builder gives clock nets a rule of double spacing. Without it, the first pass had 631 violations at 80% against 532 in r1a, so we stopped it.
- **Less of met1 in global routing** (build/r4a). With an adjustment of 0.6 on met1 and 0.2 on the other layers, detailed routing went through 582, 203, 231, 68 and 0 violations in 5.7 CPU-minutes against r1a's 7.5. Antenna repair then added one diode, and the second detailed routing stopped with DRT-0218 because the diode had no access points. The flow is left on the platform's layer adjustment.

## Failures

- **Tree skipped on cfg_clk** (first run, build/flow on 2026-12-21, later deleted). We put a clock buffer after the divider register before the tree was built, to move the generated clock off the register's own output. The tree builder took the buffer as an existing tree and skipped the net (CTS-0105), so 196 registers hung on one clkbuf_4, with 198 slew violations at the end. The flow also named the buffer with a number appended, so the constraints never found it. Fix: the buffer was dropped. With the generated clock on the register's output, this version of the tree builder built the cfg_clk tree (17 buffers) without stopping.
- **NaN power**. `set_power_activity -activity` against the generated cfg_clk gave NaN, since its period reads zero until the generated clocks are updated. Fix: the power step updates the generated clocks and gives the activity as a density per ns.
- **Diode without pin access** (build/r4a, build/logic_flow_failed). With `-no_pin_access`, a diode that antenna repair adds after detailed routing has no access points, and the second detailed routing stops with DRT-0218. The sequencer's 512-cycle wait for lock (2026-12-22) was the first change at the platform's layer adjustment to need such a diode, on one net. Fix: the pre-route hook above keeps `-no_pin_access` for the first pass only. In build/logic_flow the diode's pass found access points for the whole block in 3.8 CPU-minutes and routed in 0.9, and the route step took 12.2 CPU-minutes against about 6 for its first pass alone.
