# CI time

CI (`.ci/run` on a clean clone, with an empty HOME) runs pytest, builds the drawn prescaler, then `signoff run -j 6` on signoff/scl_div2.toml and signoff/swavelo.toml, then prints the pending list. signoff runs every bench at every corner and mismatch sample as its own job, six at a time, and then reruns the benches of the planted faults at every corner. The loop bench runs three simulations side by side and the model, agree and vco benches two, so six jobs already fill the eight cores. CI must finish within 60 minutes on the machine where it runs, aiming at 30, with every bench done in half its time-out. CPU time is recorded with the processor's name, because the same tree took 72 CPU-minutes on an 8-core AMD EPYC and 241 on the Intel Xeon of the runs below, and it aims at 250 minutes on the slower machines. The benches are shaped to that:

- The loop bench takes the specification's two runs at every corner: settling runs of 288 reference cycles with the phase-domain tank and count clocking the transistor /32 and /64 stages and tap32 driver (transistor reference buffer, detector, pumps, bias and filter), started from the model's worst release error of the corner and a preset that two short open-loop runs find, and two ten-cycle runs of the whole transistor top started in lock. The whole-transistor lock runs are `make lock`, outside CI.
- The agree bench takes the same phase-domain tank and count, and measures only its own lock point for the model.
- The pump bench's mismatch samples skip the 1,056-cycle hold run, which no sampled row reads, and the hold run drives ref through one inverter in place of the reference buffer, whose clock branch rang from point to point under trap.
- The detector deck steps at up to 100 ps with a 10 ps grid over the edges it reads. The oscillator points start from a kick and are read over 1.5 ns. The divider sweep has five points at 32 steps a cycle, and the output buffer deck steps through its taps in one run.
- The crossings, the release-phase sweep, the model parameters and the whole-transistor lock runs are make targets.
- The circuit fault of the model (fault_circuit_model) reruns the loop_gain bench, which measures only what the loop gain at the 125 MHz lock point needs: the band search's trial points, the shape band, the pump at the loaded trim code, the op-amp and the filter parts (model note, section Loop gain at the lock point).

Each command bench prints its own CPU time (bench_cpu_min, the bench and every simulation it ran). A deck bench is one ngspice process, timed here by its log from start to end. doc/ci_times.py makes the table below from the run folder.

## Last run

`.ci/run` on a clean clone of commit c285847 (2026-12-22, Intel Xeon Processor @ 2.00GHz, 8 cores, empty HOME, nothing else of ours running) passed. signoff/scl_div2.toml ended SIGNOFF PASS with fault_layout caught, and signoff/swavelo.toml ended SIGNOFF OPEN, with 56 of its 57 spec items passed, the failed one (logic_bench) on the pending list, and all three of its faults caught. It took 59.5 minutes of wall time and 373.5 CPU-minutes of user time (7.4 of system time, from `/usr/bin/time`). The spec check of signoff/swavelo.toml took 52.6 minutes and its faults 4.8 minutes after it.

| Bench | Runs | Minutes in all | Longest run (minutes) | Measure |
|---|---|---|---|---|
| loop | 3 | 128.8 | 47.4 (ff_cold) | CPU |
| agree | 3 | 51.1 | 19.1 (ff_cold) | CPU |
| pump | 13 | 42.9 | 10.1 (ff_cold) | CPU |
| model | 3 | 30.8 | 12.1 (ff_cold) | CPU |
| flow | 1 | 17.4 | 17.4 (tt) | CPU |
| outbuf_bench | 9 | 16.7 | 2.1 (tt) | wall |
| vco | 3 | 16.7 | 6.6 (ff_cold) | CPU |
| spur | 3 | 14.7 | 5.5 (ff_cold) | CPU |
| div | 9 | 12.7 | 1.6 (ff_cold) | CPU |
| pfd_bench | 3 | 11.5 | 4.0 (ff_cold) | wall |
| loop_gain | 3 | 9.9 | 3.7 (ff_cold) | CPU |
| logic | 1 | 3.7 | 3.7 (tt) | wall |
| cp_bench | 3 | 1.4 | 0.6 (ff_cold) | wall |
| pushing | 1 | 1.3 | 1.3 (tt) | CPU |
| vco_core_bench | 3 | 1.1 | 0.4 (tt) | wall |
| refbuf_bench | 3 | 0.9 | 0.3 (ff_cold) | wall |
| power_down | 3 | 0.2 | 0.1 (ff_cold) | CPU |
| all benches | 67 | 361.8 | | |

The run before it, of commit 42e269b an hour earlier on the same machine, differed only in the noise budget's device deck (noise note), and its values.csv was the same except the jitter rows. It took 44.7 minutes and 265.2 CPU-minutes of user time (5.8 of system time), with the spec check in 38.0 minutes and the faults in 4.5:

| Bench | Runs | Minutes in all | Longest run (minutes) | Measure |
|---|---|---|---|---|
| loop | 3 | 76.5 | 27.6 (ff_cold) | CPU |
| pump | 13 | 34.0 | 7.7 (ff_cold) | CPU |
| agree | 3 | 27.7 | 10.0 (ff_cold) | CPU |
| model | 3 | 23.0 | 8.5 (ff_cold) | CPU |
| vco | 3 | 17.9 | 6.8 (ff_cold) | CPU |
| outbuf_bench | 9 | 13.9 | 1.8 (ff_cold_temp_-40) | wall |
| flow | 1 | 13.5 | 13.5 (tt) | CPU |
| div | 9 | 12.7 | 1.9 (ff_cold) | CPU |
| spur | 3 | 8.8 | 3.2 (ff_cold) | CPU |
| loop_gain | 3 | 8.7 | 3.2 (ff_cold) | CPU |
| pfd_bench | 3 | 8.2 | 2.9 (ff_cold) | wall |
| logic | 1 | 2.2 | 2.2 (tt) | wall |
| cp_bench | 3 | 1.4 | 0.7 (ff_cold) | wall |
| pushing | 1 | 1.1 | 1.1 (tt) | CPU |
| vco_core_bench | 3 | 0.8 | 0.3 (ff_cold) | wall |
| refbuf_bench | 3 | 0.7 | 0.2 (tt) | wall |
| power_down | 3 | 0.2 | 0.1 (ff_cold) | CPU |
| all benches | 67 | 251.1 | | |

The loop and agree benches, whose decks were the same in both runs, took 128.8 and 51.1 CPU-minutes against 76.5 and 27.7, so we put the difference down to the machine and not to the tree. Both runs are over the aim of 30 minutes and 250 CPU-minutes, which signoff/pending records (ci_cpu_budget), and the second came within half a minute of the 60 minutes that CI may take.

The CPU figures are the benches' own, and the wall figures are the deck benches' ngspice processes, timed by their logs, which ran six or more to a machine of eight cores and overstate their CPU. The faults are not in the tables. fault_circuit_model reran the loop_gain bench at three corners, fault_circuit_pump reran the pump block bench (cp_bench) at three corners, fault_logic reran the logic bench once, and fault_layout reran LVS in the prescaler's configuration.

Against their time-outs, the longest runs of c285847 were the loop bench at ff_cold (30.9 minutes of wall time against 90), the flow (18.9 against 50), and the agree and pump benches at ff_cold (14.6 against 100 and 10.3 against 75), so every bench finished in under half of its time-out.

Against the run of 2ce98eb (281.6 CPU-minutes, 48.6 minutes, table below), the settling runs now last 288 reference cycles from the release starts, the output buffer deck sweeps the enable's phase on every tap, and the logic bench has 36 cases. The pump bench's sweep takes an 8 ps step with a 20 ps step guard on the loop's edges. The flow's time-out went from 40 to 50 minutes after a run of the flow on the logic with the 512-cycle wait took 19.0 minutes of wall time on a shared machine, where antenna repair added a diode that needed its own pin access.

The run of 2ce98eb, for comparison:

| Bench | Runs | Minutes in all | Longest run (minutes) | Measure |
|---|---|---|---|---|
| loop | 3 | 73.8 | 26.9 (ff_cold) | CPU |
| pump | 13 | 40.3 | 9.2 (ss_hot) | CPU |
| agree | 3 | 34.1 | 12.2 (ff_cold) | CPU |
| model | 3 | 30.4 | 11.4 (ff_cold) | CPU |
| vco | 3 | 18.1 | 7.2 (ff_cold) | CPU |
| flow | 1 | 14.1 | 14.1 (tt) | CPU |
| div | 9 | 12.8 | 1.7 (tt_temp_-40) | CPU |
| loop_gain | 3 | 10.7 | 4.2 (ff_cold) | CPU |
| spur | 3 | 9.2 | 3.5 (ff_cold) | CPU |
| pfd_bench | 3 | 8.5 | 2.9 (ff_cold) | wall |
| outbuf_bench | 9 | 8.3 | 1.2 (tt_temp_-40) | wall |
| logic | 1 | 2.3 | 2.3 (tt) | wall |
| cp_bench | 3 | 1.9 | 0.9 (ff_cold) | wall |
| pushing | 1 | 1.3 | 1.3 (tt) | CPU |
| vco_core_bench | 3 | 1.2 | 0.5 (ff_cold) | wall |
| refbuf_bench | 3 | 0.9 | 0.4 (tt) | wall |
| power_down | 3 | 0.3 | 0.1 (ff_cold) | CPU |
| all benches | 67 | 268.1 | | |

That run ended SIGNOFF OPEN with 55 of 57 spec items (settled_loop and logic_bench failed) in 48.6 minutes and 281.6 CPU-minutes. The flow started only when the loop, agree and model benches had ended, about 25 minutes into the spec check, and it was the last bench to end. A second run, of commit 61463de, gave the same values.csv in 44.8 minutes and 270.2 CPU-minutes.

## Where the time goes

- The loop bench, 74 CPU-minutes in the run of 2ce98eb. The settling runs clock the transistor /32 and /64 stages and tap32 driver from the phase-domain count, which takes about 28% more time points and up to 1.9 times the CPU of the earlier settling deck (loop note).
- The pump bench, 40 CPU-minutes, nearly all in the three 1,056-cycle hold runs.
- The agree bench, 34 CPU-minutes, which takes the same settling deck for its transistor step run.
- The model bench, 30 CPU-minutes, and the loop_gain bench, 10.7 in the spec check and about as much again in fault_circuit_model. Every control voltage at which the oscillator is tuned needs two short calibration runs of the varactor gates (oscillator note).
- The flow, 14.1 CPU-minutes on one thread, most of it pin access and detailed routing (flow note).

### Shared gate calibration

The gate calibration depends on the corner, the supply, the netlist, the deck's setup and the control voltage, but not on the band. Before commit 06915f7 every call of the oscillator deck made its own, so the loop_gain bench calibrated once for each step of its band search, the loop and agree benches once for each band they tried at VCM, and the model's two tuning jobs once each. Each bench now makes one calibration and passes it to every later call (oscillator note, settled points). Nothing is shared between benches.

We ran each changed bench at tt before (commit 5f3f707) and after, one bench at a time with `signoff sim signoff/swavelo.toml BENCH --corner tt`, on the Intel Xeon Processor @ 2.00GHz of the CI run above. Other work shared the machine at a load of 3 to 10, which moved the CPU time of unchanged decks by up to 45% between runs (the loop bench's settling decks took 246 and 352 s in the two runs, the agree bench's divider deck 35 and 25 s). The tuning runs are therefore counted as well, and the tuning decks' CPU is taken from the runs' cpu.txt files.

| Bench at tt | Tuning runs | Tuning decks (CPU-s) | bench_cpu_min | Runs |
|---|---|---|---|---|
| loop_gain | 36 → 30 (search 12 → 6) | 292.6 → 186.4 | 5.25 → 3.40 | build/cpu_lg_before, build/cpu_lg_after |
| model | 50 → 44 | 344.3 → 245.3 | 10.08 → 8.38 | build/cpu_model_before, build/cpu_model_after |
| loop | 9 → 5 | 68.4 → 42.1 | 19.30 → 23.09 | build/cpu_loop_before, build/cpu_loop_after |
| agree | 9 → 5 at VCM, and the 27 block tuning runs | 76.3 → 40.0 (at VCM) | 12.74 → 11.00 | build/cpu_agree_before, build/cpu_agree_after |

Every printed figure other than the CPU times was the same before and after in the model, loop and agree benches. In the loop_gain bench the search visited the same bands with the same counts, band 9's tuning moved by 1 kHz and bw3db_mhz from 3.7340 to 3.7339 MHz. The search's bands now take band 8's calibration, as the model bench's bands at VCM already did. The loop bench's rise in bench_cpu_min is the load, because its settling and short decks were the same text in both runs. The vco and spur benches, which tune in one call and so calibrate once as before, also printed the same figures before and after (runs build/cpu_vco_before, build/cpu_vco_after, build/cpu_spur_before and build/cpu_spur_after).

From the run counts, the saving is about 50 s a corner in the loop_gain bench, 40 s in the model bench and 30 s each in the loop and agree benches, where they try three bands. Over three corners and the three reruns of fault_circuit_model we expect CI to fall by about 10 CPU-minutes on this machine. That does not reach the aim of 225 CPU-minutes. We also looked for runs whose result no row or later run reads, and found none: the pump bench's hold, current, sweep and delay runs, the loop bench's settling, short, hold, free-running, open-loop and alignment runs, and the agree bench's step and block runs each feed a printed figure, and their transients end where their read windows end, but for the loop bench's 12 ns reference delay run, which reads one edge near 2.2 ns and costs 2 to 3 CPU-s.

### Bench order

The loop, agree, model and pump benches, the four longest, are listed first in signoff/swavelo.toml. In the CI run of commit 5b26e07 this did not change the order in which signoff started them: the vco, div, pump and spur benches started first, then the loop, agree and model benches, then the flow, logic and block benches. That order follows the locked limits' rows more closely than the configuration, whose order does not set it, and the loop bench still starts about ten minutes into the spec check.

## The drawn prescaler

The drawn prescaler is back on main. Its own configuration (DRC, LVS, extraction, the div2 bench at three corners and fault_layout) takes about 3 CPU-minutes, and the extracted block replaces the schematic in every bench of signoff/swavelo.toml that holds scl_div2. It was first taken out of main because CI with it took 250.5 CPU-minutes of user time against a budget of 250 that no longer applies (design review, R4-5).
