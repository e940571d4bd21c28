# CI time

CI (`.ci/run` on a clean clone, with an empty HOME) runs pytest, then `signoff run -j 6 signoff/swavelo.toml`, then prints the pending list. signoff runs every bench at every corner and mismatch sample as its own job, six at a time, and then reruns the benches of the two planted faults at every corner. The loop bench runs three simulations side by side and the model, agree and vco benches two, so six jobs already fill the eight cores. The benches were shaped to fit CI's budget of 250 CPU-minutes and 60 minutes on 8 cores, with every bench done in half its time-out:

- The loop bench takes the specification's two runs at every corner: settling runs of 176 reference cycles with the phase-domain tank and divider (transistor reference buffer, detector, pumps, bias and filter), started from a preset that two short open-loop runs find, and two ten-cycle runs of the whole transistor top started in lock. The whole-transistor lock runs are `make lock`, outside CI.
- The agree bench takes the same phase-domain tank and divider, and measures only its own lock point for the model.
- The pump bench's mismatch samples skip the 1,056-cycle hold run, which no sampled row reads, and the hold run drives ref through one inverter in place of the reference buffer, whose clock branch rang from point to point under trap.
- The detector deck steps at up to 100 ps with a 10 ps grid over the edges it reads. The oscillator points start from a kick and are read over 1.5 ns. The divider sweep has five points at 32 steps a cycle, and the output buffer deck steps through its taps in one run.
- The crossings, the release-phase sweep, the model parameters and the whole-transistor lock runs are make targets.
- The circuit fault of the model (fault_circuit_model) reruns the loop_gain bench, which measures only what the loop gain at the 125 MHz lock point needs: the band search's trial points, the shape band, the pump at the loaded trim code, the op-amp and the filter parts (model note, section Loop gain at the lock point).

Each command bench prints its own CPU time (bench_cpu_min, the bench and every simulation it ran). A deck bench is one ngspice process, timed here by its log from start to end. doc/ci_times.py makes the table below from the run folder.

## Last run

`.ci/run` on a clean clone of commit ea7e8c3 (2026-12-21, 8 cores, empty HOME) passed: SIGNOFF OPEN, with every failed item on the pending list, and both faults caught. It took 37.3 minutes of wall time and 249.8 CPU-minutes (241.4 user and 8.4 system, from `/usr/bin/time`), within the budget of 250 CPU-minutes of user time. The spec check took 31.1 minutes and the two faults 5.3 minutes after it. The wall time is under 60 minutes but over the aim of 30.

| Bench | Runs | Minutes in all | Longest run (minutes) | Measure |
|---|---|---|---|---|
| loop | 3 | 69.6 | 25.4 (ff_cold) | CPU |
| pump | 13 | 42.5 | 10.2 (ff_cold) | CPU |
| agree | 3 | 27.2 | 9.6 (ff_cold) | CPU |
| model | 3 | 25.7 | 9.8 (ff_cold) | CPU |
| vco | 3 | 12.8 | 5.0 (ff_cold) | CPU |
| div | 9 | 10.6 | 1.4 (ff_cold) | CPU |
| spur | 3 | 9.9 | 3.5 (ff_cold) | CPU |
| pfd_bench | 3 | 9.8 | 3.5 (ff_cold) | wall |
| outbuf_bench | 9 | 8.1 | 1.0 (ff_cold_temp_125) | wall |
| logic | 1 | 2.2 | 2.2 (tt) | wall |
| vco_core_bench | 3 | 1.2 | 0.4 (tt) | wall |
| refbuf_bench | 3 | 0.9 | 0.3 (tt) | wall |
| all benches | 56 | 220.6 | | |

The CPU figures are the benches' own, and the wall figures are the deck benches' ngspice processes, which ran six or more to a machine of eight cores, so they overstate their CPU. The faults reran the model bench at three corners (7.8, 7.9 and 8.7 CPU-minutes) and the logic bench once, and they are not in the table.

Against their time-outs, the longest runs were the loop bench at ff_cold (16.7 minutes of wall time against 90), the pump bench at ff_cold (10.5 against 75) and the agree bench at tt (7.3 against 100), so every bench finished in under a fifth of its time-out and would finish in half of it on a machine twice as slow.

The same benches take 10 to 30% more or less CPU from one run to the next on this machine, with the load of the other jobs. The run of commit db17624, with the same decks but for the loop bench's longer pulse guard, took 37.7 minutes and 242.4 CPU-minutes of user time (pump 50.5 against 42.5 here). The cuts since the run of commit 7a18baf (39.1 minutes, 254.5 CPU-minutes) are in the pump decks, which save only what the bench reads, the model's cold starts and op-amp deck, and the loop bench's hold run and pulse guard (pump, model and loop notes).

## Where the time goes

- The loop bench, 70 CPU-minutes. A corner takes two settling runs of about 4.4 CPU-minutes each, two ten-cycle transistor runs of 3.3 each, the hold run (1.7), the two free-running tuning runs, the align run and the open-loop runs (3.8 together).
- The pump bench, 50 CPU-minutes, of which the nominal runs are 12 to 13 each, nearly all the 1,056-cycle hold run, and the ten mismatch samples 1.6 to 2.0 each. The row is defined over 1,056 cycles in hold, so the run keeps them (pump note).
- The agree and model benches, 28 and 24 CPU-minutes, and 19 more for the model bench in fault_circuit_model. About 3 to 4 minutes of each model run are block measurements (26 oscillator points, the detector, divider, pump and op-amp decks) and 2 to 2.5 the cold starts.
- The loop_gain bench, which took 1.4 to 2.3 CPU-minutes a corner in `signoff sim` runs at a load of 5 to 7 (build/fault/lg_CORNER, and build/fault/r1_CORNER with the fault's patch). It runs three times in the spec check and three times for fault_circuit_model, about 10 CPU-minutes in all, in place of the 18 to 28 that the model bench's fault reruns took in the CI runs above, so CI should save 8 to 18 CPU-minutes. No CI run has been made with it yet.

The margin is small for the drawn prescaler and the flow still to come. The pump's hold run costs most for what it reads: its time points are set by the source edges, and a run of two phase walks reads the same offset at a fifth of the cost, but the row is defined over 1,056 cycles. The other candidates are fewer block points in the model bench, which runs six times, and a settling preset good enough for fewer cycles.

## With the drawn prescaler

A CI run of commit 862d75a, which adds the drawn prescaler (its own configuration with DRC, LVS, extraction, the div2 bench at three corners and the planted layout fault, and the extracted block in every bench of the loop that holds it), passed with both configurations as before (scl_div2 SIGNOFF PASS, swavelo SIGNOFF OPEN on the same pending items). It took 38.9 minutes of wall time and 250.5 CPU-minutes of user time (499 s of system time), half a minute over the budget, so main was set back to the tree of the run above (commit 113e956). The prescaler's own configuration costs about 3 CPU-minutes (div2 0.7 to 0.9 a corner, DRC 10 s, LVS and extraction a few seconds). Between the two runs the same benches varied by up to 30% in CPU time: the pump bench took 38.2 CPU-minutes there and 50.5 here, the spur bench 7.7 and 11.2, and the model bench's fault reruns 8.4 to 9.5 and 6.0 to 6.7. The drawn prescaler needs about 15 CPU-minutes of cuts elsewhere to go back in with a margin over that spread.

