# CI time

CI (`.ci/run` on a clean clone, with an empty HOME) runs pytest, builds the drawn prescaler, then `signoff run -j 6` on signoff/scl_div2.toml and signoff/swavelo.toml, then prints the pending list. signoff runs every bench at every corner and mismatch sample as its own job, six at a time, and then reruns the benches of the planted faults at every corner. The loop bench runs three simulations side by side and the model, agree and vco benches two, so six jobs already fill the eight cores. CI must finish within 60 minutes on the machine where it runs, aiming at 30, with every bench done in half its time-out. CPU time is recorded with the processor's name, because the same tree took 72 CPU-minutes on an 8-core AMD EPYC and 241 on the Intel Xeon of the runs below, and it aims at 250 minutes on the slower machines. The benches are shaped to that:

- The loop bench takes the specification's two runs at every corner: settling runs of 176 reference cycles with the phase-domain tank and count clocking the transistor /32 and /64 stages and tap32 driver (transistor reference buffer, detector, pumps, bias and filter), started from a preset that two short open-loop runs find, and two ten-cycle runs of the whole transistor top started in lock. The whole-transistor lock runs are `make lock`, outside CI.
- The agree bench takes the same phase-domain tank and count, and measures only its own lock point for the model.
- The pump bench's mismatch samples skip the 1,056-cycle hold run, which no sampled row reads, and the hold run drives ref through one inverter in place of the reference buffer, whose clock branch rang from point to point under trap.
- The detector deck steps at up to 100 ps with a 10 ps grid over the edges it reads. The oscillator points start from a kick and are read over 1.5 ns. The divider sweep has five points at 32 steps a cycle, and the output buffer deck steps through its taps in one run.
- The crossings, the release-phase sweep, the model parameters and the whole-transistor lock runs are make targets.
- The circuit fault of the model (fault_circuit_model) reruns the loop_gain bench, which measures only what the loop gain at the 125 MHz lock point needs: the band search's trial points, the shape band, the pump at the loaded trim code, the op-amp and the filter parts (model note, section Loop gain at the lock point).

Each command bench prints its own CPU time (bench_cpu_min, the bench and every simulation it ran). A deck bench is one ngspice process, timed here by its log from start to end. doc/ci_times.py makes the table below from the run folder.

## Last run

`.ci/run` on a clean clone of commit feeba12 (2026-12-21, Intel Xeon Processor @ 2.00GHz, 8 cores, empty HOME) passed. signoff/scl_div2.toml ended SIGNOFF PASS with fault_layout caught, and signoff/swavelo.toml ended SIGNOFF OPEN, with every failed item on the pending list and both of its faults caught. It took 48.3 minutes of wall time and 276.9 CPU-minutes of user time (6.0 of system time, from `/usr/bin/time`). The spec check of signoff/swavelo.toml took 42.3 minutes and its faults 4.3 minutes after it.

The machine was not left to CI alone. `make lock` (two whole-transistor lock runs at tt, one ngspice process each) ran beside it for its whole length, and one agree bench at tt for its first 11 minutes, so the load stood at 12 to 17 while the loop, model and agree benches ran. The wall time is therefore an upper bound for this machine. An earlier run of commit 6447c1b, alone on the machine, had finished the pump, spur, vco, div and model benches and the loop bench at tt and ss_hot after 27 minutes. It was stopped there, because the agree bench failed on the loop bench's new alignment edges (fixed in feeba12). The user CPU time is 27 minutes over the aim of 250 on this machine.

| Bench | Runs | Minutes in all | Longest run (minutes) | Measure |
|---|---|---|---|---|
| loop | 3 | 81.0 | 29.6 (ff_cold) | CPU |
| agree | 3 | 39.9 | 14.1 (ff_cold) | CPU |
| pump | 13 | 33.7 | 8.3 (ff_cold) | CPU |
| model | 3 | 30.8 | 11.7 (ff_cold) | CPU |
| loop_gain | 3 | 16.8 | 6.2 (ff_cold) | CPU |
| vco | 3 | 15.4 | 6.1 (ff_cold) | CPU |
| div | 9 | 12.7 | 1.5 (ff_cold_temp_125) | CPU |
| pfd_bench | 3 | 10.2 | 3.6 (tt) | wall |
| spur | 3 | 9.0 | 3.3 (ff_cold) | CPU |
| outbuf_bench | 9 | 6.8 | 0.8 (tt_temp_125) | wall |
| logic | 1 | 2.6 | 2.6 (tt) | wall |
| vco_core_bench | 3 | 1.4 | 0.5 (ff_cold) | wall |
| refbuf_bench | 3 | 0.8 | 0.3 (ss_hot) | wall |
| all benches | 59 | 261.1 | | |

The CPU figures are the benches' own, and the wall figures are the deck benches' ngspice processes, timed by their logs, which ran six or more to a machine of eight cores and overstate their CPU. The faults are not in the table. fault_circuit_model reran the loop_gain bench at three corners (5.59, 4.81 and 6.40 CPU-minutes at tt, ss_hot and ff_cold, 16.8 in all, and 3.2 to 4.2 minutes of wall time each), in place of the model bench's 24 CPU-minutes of earlier runs, and fault_logic reran the logic bench once (2.7 minutes of wall time). fault_layout reran the div2 bench's LVS in the prescaler's configuration (4 s).

Against their time-outs, the longest runs were the loop bench at ff_cold (23.9 minutes of wall time against 90), the agree bench at tt (13.3 against 100), the model bench at ff_cold (10.8 against 40) and the pump bench at ff_cold (9.9 against 75). Every bench finished in under a third of its time-out on a loaded machine.

## Where the time goes

- The loop bench, 81 CPU-minutes. The settling runs now clock the transistor /32 and /64 stages and tap32 driver from the phase-domain count, which takes about 28% more time points and up to 1.9 times the CPU of the earlier settling deck (loop note).
- The agree bench, 40 CPU-minutes, which takes the same settling deck for its transistor step run.
- The pump bench, 34 CPU-minutes, nearly all in the three 1,056-cycle hold runs.
- The model bench, 31 CPU-minutes, and the loop_gain bench, 17 in the spec check and 17 more in fault_circuit_model. Every tuning point now first needs two short calibration runs of the varactor gates at each control voltage (oscillator note). The loop_gain bench calls the oscillator deck once for each step of the band search, so it calibrates once a step.

signoff starts its jobs in the order of the configuration, so the loop, model and agree benches start after the vco, div, pump and spur benches, and the loop bench at ff_cold is the last long job to end. Listing the longest benches first would shorten the wall time, and one gate calibration shared by the loop_gain bench's search steps would cut its CPU time by about half. Neither has been tried yet.

## The drawn prescaler

The drawn prescaler is back on main. Its own configuration (DRC, LVS, extraction, the div2 bench at three corners and fault_layout) takes about 3 CPU-minutes, and the extracted block replaces the schematic in every bench of signoff/swavelo.toml that holds scl_div2. It was first taken out of main because CI with it took 250.5 CPU-minutes of user time against a budget of 250 that no longer applies (design review, R4-5).
