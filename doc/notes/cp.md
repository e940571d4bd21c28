# Charge pump slice (cp)

## Design

The slice is a cascoded current-steering pump. A PMOS source and an NMOS sink run all the time, and each is steered by its own pair of switches either to `out` or to `dump`. The currents never stop, so the cascode nodes stay charged and the output sees no turn-on transient. cp_bias sets the currents (24 µA at trim code 4) and holds `dump` at VCM, so a steered current sees the same drain voltage in both positions.

The main pump is one slice and the auxiliary pump is five repeated slices. The main slice takes the PFD's UP on its `dn` and `upb` inputs (and DN on `up` and `dnb`), so it sinks from the integrator when the reference leads.

| Port | Direction | Function |
|---|---|---|
| up, upb | input | source to `out` while up = 1, to `dump` while up = 0 |
| dn, dnb | input | sink from `out` while dn = 1, from `dump` while dn = 0 |
| out | output | to the loop filter (`main` or `aux`) |
| dump | inout | steered-off currents, held at VCM by cp_bias |
| vbp, vbpc, vbn, vbnc | input | source, source cascode, sink and sink cascode gates from cp_bias |
| vdd, vss | supply | |

## Sizing

- The source (48/2 µm) and sink (16/2 µm) are long and wide for a low overdrive, so that two saturated devices and a switch fit in the 0.5 V left above and below the output at ss_hot with the output at VCM ± 0.35 V. They have four times the area of the first cut (24/1 and 8/1 µm) at the same W/L, because the static phase error over mismatch follows their thresholds against the replica in cp_bias (see below).
- The cascode gates from cp_bias leave about 0.2 to 0.25 V across the source and sink devices.
- All four switches are 3/0.15 µm. Equal switch sizes give each PFD output the same gate load (six gates), and the drop across a switch stays under 50 mV at 32 µA (code 7).

## Switching

The switches steer near the rails, not where a PFD output crosses its complement. The common node of each pair (`nc` below the sink switches, `pc` above the source switches) sits within about 0.1 V of the output, because the switch that is on works in triode. An nfet switch therefore turns off as soon as its gate falls about 0.3 V below vdd, and a pfet switch as soon as its gate rises about 0.3 V above ground. At the crossing both switches of a pair are off, and the common node moves by 0.2 to 0.3 V until the other switch turns on. That charge is taken from whichever side turns on next, so the main slice sinks from the moment UPB leaves vdd until UP leaves vdd, and sources from the moment DN leaves ground until DNB leaves ground. The static phase error therefore depends on how early each output leaves its rail, which the PFD's crossing figure does not see. The PFD compensates the part that comes from its pass gate outputs (PFD note).

## Results

Schematic, block bench `cp_bench` (benches/blocks/cp.sp), trim code 4, ideal 20 µA into cp_bias. The tt and ff_cold columns are from the 24/1 and 8/1 µm source and sink, and the ss_hot column is from `signoff sim signoff/swavelo.toml cp_bench cp_bias_bench --corner ss_hot --samples 0 -j 2 --out build/h1/cpb_ss` with the present sizes. tt and ff_cold have not been run again.

| Figure | tt (24/1, 8/1) | ss_hot | ff_cold (24/1, 8/1) |
|---|---|---|---|
| up_ua | 23.93 | 24.07 | 23.87 |
| dn_ua | 23.93 | 24.06 | 23.87 |
| mismatch_pct at VCM | 0.002 | 0.001 | 0.002 |
| up_spread_pct over VCM ± 0.35 V | 0.15 | 0.16 | 0.15 |
| dn_spread_pct over VCM ± 0.35 V | 0.16 | 0.14 | 0.20 |

The row pump_match holds mismatch_pct under 2%, the pump's share of the static phase error budget, at every corner. It is the row that the planted circuit fault of the pumps is aimed at (tests/faults/cp_bias_replica_inputs_swapped.patch swaps the replica amplifier's inputs in cp_bias). With the patch applied to a copy of commit 5f3f707, `signoff sim signoff/swavelo.toml cp_bench --corner C` gave a mismatch of 13.84% at tt, 13.90% at ss_hot and 13.90% at ff_cold (dn_ua 27.37 to 27.66 against up_ua 23.83 to 24.06), against 0.0013 to 0.0020% without it (run folders /work/scratch/fault/out_C and /work/scratch/cp_C, 2026-12-21, schematic). The bench takes 21 to 32 s a corner.

The pump bench (benches/pump.py, schematic, bias block and cp_bias at code 4, PFD, both pumps and the loop filter) gives the static phase error from a skew sweep with the loop open. The runs below have the present PFD and pump. The ss_hot column is from `signoff sim signoff/swavelo.toml pump --corner ss_hot --samples 0 -j 1 --out build/h1/pump_ss_hot`. The tt and ff_cold columns are from `signoff sim signoff/swavelo.toml pump --corner C --samples 0 -j 1 --out build/s3a/pump_new_C` with the hold run described under Bench cost.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| static_phase_error_ps | 6.23 | 6.72 | 6.15 |
| zero_charge_skew_ps (fb leads when negative) | −6.23 | −6.72 | −6.15 |
| hold_offset_mv | 0.013 | 0.029 | 0.012 |
| main_ua | 23.91 | 19.22 | 29.81 |
| aux_ua | 119.56 | 96.1 | 149.06 |
| compliance_below_mv | 600 | 544 | 600 |
| compliance_above_mv | 566 | 500 | 600 |

Before these changes the static phase error was 26.8 ps at tt (build/h1/pump0_tt) and 29.0 ps at ss_hot.

The pump current follows VCM/R of the bias block, so it is 20% low at ss_hot and 25% high at ff_cold by design (I·R1 stays constant).

The spur bench (benches/spur.py, schematic) holds the same circuit at the zero-charge skew with the real varactor on `vctrl`, and takes Kvco from a band 8 run of the oscillator at VCM ± 0.1 V. The figures below are from the first PFD and pump sizes and have not been run again.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ripple_mv at 125 MHz | 0.30 | 0.10 | 0.75 |
| kvco_mhz_per_v | 148.1 | 148.1 | 143.8 |
| ref_spur_dbc | −75.0 | −84.4 | −67.3 |

To save CI time the spur bench now holds the lock for 28 reference cycles instead of 40, and reads Kvco with the oscillator deck's short start (a 3.5 ns run read from 2 ns with vctrl driven through 50 ohm, see the oscillator note). The 125 MHz ripple is steady to 1% from the eighth cycle at tt, and it is still read over the last 16 cycles. At tt the bench gave ref_spur_dbc −75.88 dBc against −75.86, ripple_mv 0.2596 against 0.2595 and kvco_mhz_per_v 154.7 against 155.1, with the same skews. At ss_hot it gave −81.02 dBc against −80.86, 0.1437 mV against 0.1441 mV and 154.7 MHz/V against 157.1. The CPU time at tt fell from 4.19 to 3.75 minutes with 11 or 12 ngspice runs on 8 cores, of which the lock run fell from 130 to 107 s and the Kvco runs from 26 to 11 s (runs build/s3d/spur_before_tt and build/s3d/spur_tt2). At ss_hot it took 3.47 minutes (build/s3d/spur_ss) against 3.82 in the last CI run.

### Bench cost

The 1,056-cycle hold run takes nearly all of a nominal run. At ff_cold it took about 75 time points and 570 Newton iterations a reference cycle, and with both sources held still it took 8 points and 16 iterations, so the cost sits at the source edges. We tried the tolerances on a 41-cycle copy of the run at ff_cold: trtol from 7 to 100, reltol 2e-3, vntol, abstol, chgtol, gmin, gear and a 200 ps step limit. None moved the total iterations by more than about 10%, because longer steps took more iterations each. Device bypass was cheaper but moved vctrl by 79 mV, so it is not used.

At ff_cold the reference buffer took about half of the iterations. After every edge its clock branch, which drives only the logic clock input in this bench, rings from point to point under trap, and the buffer alone took 9 Newton iterations a point. In hold the buffer feeds nothing but the PFD's ref pin, so the hold run drives ref through one inverter of the buffer's output stage size instead, from an inverted source with the same 50 ps edges through 100 ohm. The PFD, both pumps, the bias blocks and the filter are unchanged. The skew sweep keeps the reference buffer, because the static phase error depends on the ref edge at the PFD.

At each corner both hold runs below used the same cells in one run folder (build/s3a/pump_new_C), at the same time, on a machine loaded to about 11 on 8 cores. The old deck was written by the bench's own functions with the reference buffer in place (hold_before.sp, and hold_again.sp for the second tt run of the new deck).

| Hold run | CPU (minutes) | Time points | hold_offset_mv |
|---|---|---|---|
| ff_cold, reference buffer (before) | 20.5 | 78,815 | 0.01246 |
| ff_cold, inverter (now) | 9.7 | 67,330 | 0.01246 |
| tt, reference buffer (before) | 11.4 | 71,034 | 0.01292 |
| tt, inverter (now) | 9.1 | 65,731 | 0.01292 |

The buffer costs far more at ff_cold, where its edges are fastest, so the cut halves the hold run there and takes a fifth off at tt. ss_hot was not run.

| Nominal pump bench | CPU (minutes) | Run |
|---|---|---|
| tt, last CI, before | 13.4 | CI run folder |
| tt, now | 11.2 | `signoff sim signoff/swavelo.toml pump --corner tt --samples 0 -j 1 --out build/s3a/pump_new_tt` |
| ff_cold, last CI, before | 23.2 | CI run folder |
| ff_cold, now | 11.6 | same command at ff_cold, build/s3a/pump_new_ff_cold |

A nominal run at ff_cold now spends 6 s on the delay deck, 95 s on the skew sweep, 9 s on the current deck and 9.7 minutes on the hold run. Every figure of the nominal runs at tt and ff_cold is the same as in the last CI run to the printed digit (6.23 and 6.15 ps of static phase error, 0.013 and 0.012 mV of hold offset). What is left of the hold run is the PFD, the feedback inverter and the static blocks, which every Newton iteration evaluates.

The hold and sweep decks now save only the nodes that the bench reads, which took about 6% off the hold run (the same 289,102 iterations at tt, build/s4p/full) and about 10% off the sweep, with every figure the same to the printed digit at tt and ss_hot (build/s4p/new_tt and new_ss_hot). We looked for more in the hold run. Its time points are set by the eight corners of the two pulse sources in each cycle, about 13 points an edge, and a deck of the detector alone takes the same points as the whole one, while the pumps, op-amp and bias make up two thirds of the cost of each Newton iteration. The charge tolerance (chgtol 1e-12) cut the iterations by 17% with the same hold figure, but it moved the skew sweep's static phase error from 6.23 to 25.25 ps, so it corrupts the switching charge and is not used. In the full runs at tt and ss_hot, vctrl and vcm stayed constant to the nanovolt that wrdata prints from the first point to the last, so the figure is the follower's DC offset. A run of two phase walks (208 cycles) read the same 0.013 and 0.029 mV at a fifth of the cost (build/lead/pump208_tt, pump208_ss_hot), but the row is defined over 1,056 cycles, so the bench keeps them. The five auxiliary slices drawn as one instance with m=5 did not behave as five slices in ngspice: the spur bench's lock run read −90.2 dBc in place of −75.9 dBc at tt (build/lead/spurm5_tt), so the decks keep every slice.

A mismatch sample runs only the delay and sweep decks, 1.7 minutes of CPU for sample 1 at ss_hot on the loaded machine (build/s3a/sample1_ss_hot_4ps, 9.76 ps as in the last CI). A sweep step of 8 ps in place of 4 ps took a third off the sweep and moved the nominal figure at ff_cold only from 6.15 to 6.03 ps, but it moved sample 1 at ss_hot from 9.76 to 12.40 ps (build/s3a/sample1_ss_hot). The sweep therefore keeps its 4 ps step.

A narrower sweep, from -60 to +60 ps in place of -80 to +80 ps, did not save CPU in the samples and moved the figures by up to 6.3 ps (ss_hot nominal 10.38 against 6.72 ps, sample 4 8.56 against 2.22 ps, sample 8 33.10 against 32.28 ps; run build/lead/span60_run). The lag of the op-amp and the proportional node does not cancel exactly between the two ramps, so the figure carries a few ps that depend on the sweep's span, and the span stays at 80 ps.

### Static phase error over mismatch

The row static_phase_error_mismatch reads the pump bench at ss_hot over 10 mismatch samples (limit 40 ps). A mismatch sample runs only the skew sweep and prints static_phase_error_ps, since no other row is sampled. We ranked the devices in two ways:

- A DC run at ss_hot moved the threshold of one device at a time by its own sigma and read the main slice's source minus sink current at VCM. Only four devices matter: the slice source and sink and their replicas in cp_bias, at about 1.0% and 1.2% of the slice current each per sigma with the 24/1 and 8/1 µm sizes. Together that is 2.2% of the current, about 7 ps over the 320 ps on-time at ss_hot. Switches, cascodes, the replica amplifier and the mirrors stay below 0.07% each.
- In the worst sample of attempt 1 (sample 8) we read every threshold shift and compared it with its sigma. The largest were in the PFD (fb side disarm device 2.9 sigma, ref side clock device 2.1 sigma), whose minimum devices have threshold sigmas of 15 to 55 mV in this kit.

| Attempt | Change | Command | Nominal (ps, signed) | Samples (ps, signed) | Worst | Sigma |
|---|---|---|---|---|---|---|
| before | first pump and PFD | earlier run, recorded in the pending list | -29.0 | | 68.4 (sample 8) | 18.6 |
| 1 | PFD drivers doubled and pass gates retuned (crossings within 4 ps), slice source and sink and their copies in cp_bias at four times the area | `signoff sim signoff/swavelo.toml pump --corner ss_hot --samples 10 -j 2 --out build/h1/mc1` | -35.1 | -20.4, -42.9, -22.1, -23.9, -14.2, -21.3, -38.7, about -72 (sample 8), -32.9, -26.9 | about 72 (sample 8) | 16.7 (9.3 without sample 8) |
| 2 | PFD: clock pairs, disarm and clear devices at four times the area, and the dn_arm capacitor that ends DN later | `signoff sim signoff/swavelo.toml pump --corner ss_hot --samples 10 -j 1 --out build/h1/mc2` | -6.7 | 9.8, 0.5, 12.7, -2.2, 17.9, 12.2, -2.4, -32.3, -3.2, -1.7 | 32.3 (sample 8) | 14.1 |

Sample 8 of attempt 1 gave no value, because its zero lay at the edge of the swept range and one ramp did not change sign. The figure in the table is the mean of the two ramp fits, read from its sweep data. The signs in both attempts were read from the sweep data of each sample folder in the same way. In attempt 2 the hold run of the nominal run was stopped by hand to free a core, so that run printed only its static phase error, and every sample ran to the end. Attempt 2 holds every sample within 40 ps. Sample 8 is still the worst, and the mean sits near zero.

## Design failures

- The first dump buffer had a 10 µA tail. When the DC bench steered one half of all six slices into `dump`, the buffer lost `dump` and the source and sink currents at VCM read 9% apart. The tail now has 120 units (up to 120 µA), which covers the 96 µA that UP or DN alone steers into `dump` from the six slices.
- The first cascode bias diode for `vbpc` was too weak and put 0.56 V across the source device at tt. It was resized to 2/1 µm, which leaves 0.2 V at tt and 0.24 V at ss_hot.
- The PMOS switches were first 4 µm wide and the NMOS switches 2 µm. The UP line then carried twice the gate load of the DN line. Equal 3 µm switches removed that, but the static phase error stayed near 27 ps at tt.
- Aligning the PFD's output crossings to within 5 ps did not bring the static phase error down. It rose to 41.9 ps at ss_hot with a cross-coupled pair on the PFD outputs and was 35.1 ps with doubled drivers. The cause is the rail steering described under Switching. The PFD now ends DN later by a fixed amount (PFD note).
- The source and sink at 24/1 and 8/1 µm gave 2.2% of current mismatch per sigma between the main slice and the replica. They are now four times the area.

## Open issues

- The pump bench loads ref_clk with the logic clock buffer input alone, without the wire that the reference buffer's clock branch is sized for (50 fF with the input). With 40 fF of wire added, sample 1 at ss_hot read 8.64 ps of static phase error in place of 9.76 ps (build/s3a/sample1_ss_hot_clk), so the clock load reaches the static phase error. How it gets there was not looked at, and the bench was left as it was.
- The tt and ff_cold block bench columns above are from the first source and sink sizes.
- The PFD's reset delay grew to 416 ps at tt and 531 ps at ss_hot with its last changes (PFD note). The on-time of every slice grows with it, and so does the share of the pump current mismatch in the static phase error.
- A switch pair that steered at the crossing would need its common node well below the output, which the headroom does not allow with these devices. The fixed PFD offset holds only as long as the output edges keep their present shapes, so any change to the PFD drivers or the switch sizes needs a new pump bench run at all three corners.
