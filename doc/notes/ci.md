# CI time

CI (`.ci/run` on a clean clone, with an empty HOME) runs pytest, then `signoff run signoff/swavelo.toml`, then prints the pending list. signoff runs every bench at every corner and mismatch sample as its own job, eight at a time, and then reruns the benches of the two planted faults at every corner. The benches were shaped to fit CI's budget of 250 CPU-minutes and 60 minutes on 8 cores, with every bench done in half its time-out:

- The loop bench takes the specification's two runs at every corner: settling runs with the phase-domain tank and divider (transistor reference buffer, detector, pumps, bias and filter), and two ten-cycle runs of the whole transistor top started in lock. The whole-transistor lock runs are `make lock`, outside CI, because one took 42 CPU-minutes at tt on a slower machine of the same kind. The bench runs its five long runs side by side, since it sets the end of the signoff run.
- The agree bench takes the same phase-domain tank and divider, and measures only its own lock point for the model.
- The pump bench's mismatch samples skip the 1,056-cycle hold run, which no sampled row reads.
- The crossings, the release-phase sweep, the model parameters and the whole-transistor lock runs are make targets.

Each command bench prints its own CPU time (bench_cpu_min, the bench and every simulation it ran). A deck bench is one ngspice process, timed here by its log from start to end. doc/ci_times.py makes the table below from the run folder.

## Last run

`.ci/run` on a clean clone of commit 1952769 (2026-12-21, 8 cores, empty HOME) passed: SIGNOFF OPEN, with every failed item on the pending list. It took 52.2 minutes of wall time and 368 CPU-minutes (359.3 user and 8.8 system, from `times` in `.ci/run` and `/usr/bin/time`). The spec check took 45.4 minutes and the two faults 6.1 minutes after it. Both are over the budget: CI's CPU is about one and a half times the 250 CPU-minutes, and the wall time is under 60 minutes but far from 30.

| Bench | Runs | Minutes in all | Longest run (minutes) | Measure |
|---|---|---|---|---|
| loop | 3 | 71.1 | 26.6 (ff_cold) | CPU |
| pump | 13 | 62.0 | 23.2 (ff_cold) | CPU |
| div | 9 | 39.3 | 4.7 (ff_cold) | CPU |
| pfd_bench | 3 | 34.7 | 12.0 (tt) | wall |
| agree | 3 | 33.5 | 12.3 (ff_cold) | CPU |
| model | 3 | 30.8 | 11.4 (ff_cold) | CPU |
| vco | 3 | 30.5 | 11.2 (ff_cold) | CPU |
| outbuf_bench | 9 | 22.3 | 2.9 (tt) | wall |
| spur | 3 | 12.1 | 4.5 (ff_cold) | CPU |
| logic | 1 | 2.6 | 2.6 (tt) | wall |
| vco_core_bench | 3 | 1.6 | 0.6 (tt) | wall |
| refbuf_bench | 3 | 1.1 | 0.4 (ff_cold) | wall |
| all benches | 56 | 341.8 | | |

The CPU figures are the benches' own, and the wall figures are the deck benches' ngspice processes, which ran eight or more to a machine of eight cores, so they overstate their CPU. The faults reran the model bench at three corners and the logic bench once, and they are not in the table.

Against their time-outs, the loop bench's longest corner ran 26.6 CPU-minutes in about 30 minutes of wall time (time-out 90), and the pump bench at ff_cold took 37 minutes of wall time against its time-out of 40, over the half that CI allows. Its 1,056-cycle hold run, which the hold_offset row needs, took most of it at ff_cold, and the time-out was raised to 80 minutes after the run. That change and the README's table were committed after the run, and the whole CI has not been run again.

## Where the time goes

- The loop bench, 71 CPU-minutes. Each corner takes two phase-domain settling runs of 2.0 us (about 6 CPU-minutes each) and two ten-cycle transistor runs (about 4 each), besides the presets and the hold run.
- The pump bench, 62 CPU-minutes, of which the nominal runs are 13 to 23 each, mostly the 1,056-cycle hold run, and the ten mismatch samples 1.0 to 1.5 each.
- The divider bench at six temperature points besides the three corners, 39 CPU-minutes, for the row that holds the chain at -40 and 125 C.
- The detector bench with six real pump slices on its outputs, 35 minutes of wall time.
- The agree and model benches, 31 to 34 CPU-minutes each, of which the block measurements are about half.

Cutting CI to its budget would take a cheaper hold run at ff_cold, a cheaper detector bench, fewer divider points at the extra temperatures, and block measurements shared between the model and agree benches, which signoff does not allow as it runs each bench from the sources.
