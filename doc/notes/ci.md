# CI time

CI (`.ci/run` on a clean clone, with an empty HOME) runs pytest, then `signoff run -j 6 signoff/swavelo.toml`, then prints the pending list. signoff runs every bench at every corner and mismatch sample as its own job, six at a time, and then reruns the benches of the two planted faults at every corner. The loop bench runs three simulations side by side and the model, agree and vco benches two, so six jobs already fill the eight cores. The benches were shaped to fit CI's budget of 250 CPU-minutes and 60 minutes on 8 cores, with every bench done in half its time-out:

- The loop bench takes the specification's two runs at every corner: settling runs of 176 reference cycles with the phase-domain tank and divider (transistor reference buffer, detector, pumps, bias and filter), started from a preset that two short open-loop runs find, and two ten-cycle runs of the whole transistor top started in lock. The whole-transistor lock runs are `make lock`, outside CI.
- The agree bench takes the same phase-domain tank and divider, and measures only its own lock point for the model.
- The pump bench's mismatch samples skip the 1,056-cycle hold run, which no sampled row reads, and the hold run drives ref through one inverter in place of the reference buffer, whose clock branch rang from point to point under trap.
- The detector deck steps at up to 100 ps with a 10 ps grid over the edges it reads. The oscillator points start from a kick and are read over 1.5 ns. The divider sweep has five points at 32 steps a cycle, and the output buffer deck steps through its taps in one run.
- The crossings, the release-phase sweep, the model parameters and the whole-transistor lock runs are make targets.

Each command bench prints its own CPU time (bench_cpu_min, the bench and every simulation it ran). A deck bench is one ngspice process, timed here by its log from start to end. doc/ci_times.py makes the table below from the run folder.

## Last run

`.ci/run` on a clean clone of commit 7a18baf (2026-12-21, 8 cores, empty HOME) passed: SIGNOFF OPEN, with every failed item on the pending list, and both faults caught. It took 39.1 minutes of wall time and 262 CPU-minutes (254.5 user and 7.6 system, from `/usr/bin/time`). The spec check took 33.1 minutes and the two faults 5.0 minutes after it. The user time is 4.5 minutes over the budget of 250 CPU-minutes, and the wall time is under 60 minutes but over the aim of 30.

| Bench | Runs | Minutes in all | Longest run (minutes) | Measure |
|---|---|---|---|---|
| loop | 3 | 64.9 | 23.8 (ff_cold) | CPU |
| pump | 13 | 56.1 | 13.3 (ff_cold) | CPU |
| agree | 3 | 26.6 | 9.7 (ff_cold) | CPU |
| model | 3 | 23.6 | 8.6 (ff_cold) | CPU |
| vco | 3 | 17.9 | 6.9 (ff_cold) | CPU |
| div | 9 | 11.6 | 1.9 (ff_cold) | CPU |
| spur | 3 | 11.6 | 4.3 (ff_cold) | CPU |
| pfd_bench | 3 | 9.3 | 3.2 (ff_cold) | wall |
| outbuf_bench | 9 | 7.1 | 0.9 (tt) | wall |
| logic | 1 | 2.2 | 2.2 (tt) | wall |
| vco_core_bench | 3 | 1.1 | 0.5 (tt) | wall |
| refbuf_bench | 3 | 0.9 | 0.3 (tt) | wall |
| all benches | 56 | 233.0 | | |

The CPU figures are the benches' own, and the wall figures are the deck benches' ngspice processes, which ran six or more to a machine of eight cores, so they overstate their CPU. The faults reran the model bench at three corners (9.0, 7.6 and 8.0 CPU-minutes) and the logic bench once, and they are not in the table.

Against their time-outs, the longest runs were the loop bench at ff_cold (15.5 minutes of wall time against 90), the pump bench at ff_cold (14.0 against 75) and the model bench at ff_cold (7.8 against 40), so every bench finished in under a fifth of its time-out and would finish in half of it on a machine twice as slow.

The run before (commit 1952769, eight jobs at a time, the loop bench's five runs side by side) took 52.2 minutes and 368 CPU-minutes.

## Where the time goes

- The loop bench, 65 CPU-minutes. A corner takes two settling runs of about 4.4 CPU-minutes each, two ten-cycle transistor runs of 3.3 each, the hold run (1.7), the two free-running tuning runs, the align run and the open-loop runs (3.8 together).
- The pump bench, 56 CPU-minutes, of which the nominal runs are 12 to 13 each, nearly all the 1,056-cycle hold run, and the ten mismatch samples 1.6 to 2.0 each.
- The agree and model benches, 27 and 24 CPU-minutes, and 25 more for the model bench in fault_circuit_model. About 5 minutes of each model run are block measurements (26 oscillator points, the detector, divider, pump and op-amp decks) and 2.7 the cold starts.

The next cuts would be a cheaper hold run (its cost sits at the reference and feedback edges, and no tolerance tried moved it), fewer cold starts or block points in the model bench, which runs six times, and a settling preset good enough for fewer cycles. The layout and flow benches still to come need room as well.
