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

The switches steer near the rails, not where a PFD output crosses its complement. The common node of each pair (`nc` below the sink switches, `pc` above the source switches) sits within about 0.1 V of the output, because the switch that is on works in triode. An nfet switch therefore turns off as soon as its gate falls about 0.3 V below vdd, and a pfet switch as soon as its gate rises about 0.3 V above ground. At the crossing both switches of a pair are off, and the common node moves by 0.2 to 0.3 V until the other switch turns on. That charge is taken from whichever side turns on next, so the main slice sinks from the moment UPB leaves vdd until UP leaves vdd, and sources from the moment DN leaves ground until DNB leaves ground. The static phase error therefore depends on how early each output leaves its rail, and on the shape of the detector's input edges, which the PFD's crossing figure does not see. The PFD compensates the part that comes from its pass gate outputs (PFD note).

## Pump bench

The pump bench (benches/pump.py, schematic) holds the detector, both pumps (six slices), the bias block, cp_bias at code 4 (untrimmed) and the loop filter, with two varactor devices on `vctrl`. The detector sees the loop's own edges:

- The reference comes from a 50 Ω source with 60 ps edges, as in the loop bench, through the reference buffer. Its `out` carries the top's 5 fF wire estimate and the detector, and its `ref_clk` drives the root clock buffer of the logic's ref_clk tree (sky130_fd_sc_hd__clkbuf_8, from the kit) and the output buffer's reference gate with the 4 GHz tap selected.
- tap32 comes from divider_output (the /32 and /64 TSPC stages and the tap32 driver), clocked by an ideal div16 source with 60 ps edges. tap32 carries the top's 10 fF route estimate and the 2 fF inside the divider, div16 the divider's 2 fF, and tap64 the root clock buffer of the logic's tap64 tree. Reset holds both stages for the first 1 ns, so tap32 rises on every second div16 rise.

A skew sweep gives the static phase error with the loop open. The div16 source moves by 8 ps a cycle from −80 to +80 ps around the skew that a calibration run finds for aligned sources, and back. The charge into C2 per cycle is read before each reference edge, and a line through each ramp gives the skew at the detector pins (tap32 minus ref at vdd/2) where it is zero. The mean of the two ramps is zero_charge_skew_ps (positive when tap32 is late, the sign of the loop bench's phase error), and its magnitude is static_phase_error_ps. The sweep bounds the step to 20 ps from 0.1 ns before each reference source edge to 1.6 ns after it, with the loop bench's reference guard (benches/scaffold/phase/reference_guard.va, compiled into the run folder), and allows 1 ns between these windows.

A mismatch sample runs only the calibration and the sweep, since no other row is sampled. The nominal run adds a DC run of each slice at VCM with a compliance ramp, and 1,056 reference cycles in hold with the feedback 1% off frequency (hold_offset_mv). In hold the detector is reset, so that run drives its inputs through one inverter each, of the reference buffer's output size and of the TSPC output size, with 20 fF of wire.

### Results

Nominal runs of `signoff sim signoff/swavelo.toml pump --corner C --samples 0 -j 1 --out build/pumpedges/pump8_C` at tt and ff_cold, and the nominal run of the ss_hot sample run below (build/pumpedges/mc8_ss_hot), schematic, Intel Xeon Processor @ 2.00GHz:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| static_phase_error_ps | 3.74 | 2.42 | 6.82 |
| zero_charge_skew_ps | −3.74 | +2.42 | −6.82 |
| ramp_disagreement_ps | 3.02 | 2.66 | 2.85 |
| hold_offset_mv | 0.013 | 0.029 | 0.012 |
| main_ua | 23.912 | 19.221 | 29.812 |
| aux_ua | 119.561 | 96.103 | 149.058 |
| main_mismatch_pct | −0.001 | −0.004 | −0.001 |
| compliance_below_mv | 600 | 544 | 600 |
| compliance_above_mv | 566 | 500 | 600 |
| tap32 rise at the detector, 20 to 80% (ps) | 69.4 | 80.1 | 63.1 |
| ref rise at the detector, 20 to 80% (ps) | 33.1 | 43.5 | 31.7 |

The rise times were read from the sweep data of scratch runs of the same sweep (build/pumpedges/v10_tt with a 10 ps bound, v20_ss_hot and v20_ff_cold with 20 ps), between the time points that ngspice kept. The pump current follows VCM/R of the bias block, so it is 20% low at ss_hot and 25% high at ff_cold by design (I·R1 stays constant).

### Against the loop bench

The loop bench's open-loop zero is the error (tap32 minus ref at vdd/2 at the detector) at which C2 stands still in its two open-loop runs, with the phase-domain tank and count clocking the transistor /32 and /64 stages and tap32 driver (loop note). Both benches sign a late tap32 positive. The loop figures are from the CI run of commit 2ce98eb.

| Corner | Pump bench zero_charge_skew_ps | Loop bench open-loop zero (ps) | Pump minus loop (ps) |
|---|---|---|---|
| tt | −3.74 | −3.12 | −0.62 |
| ss_hot | +2.42 | +3.77 | −1.35 |
| ff_cold | −6.82 | −7.80 | +0.98 |

The two agree within 3 ps at every corner. The loop bench trims the pumps to codes 4, 3 and 5 at tt, ss_hot and ff_cold, while the pump bench stays at code 4, and the loop bench's ref_clk and tap64 carry only a 5 fF estimate and nothing, which may account for the 1.0 to 1.35 ps left at the outer corners. The pump bench's earlier figures, from stand-in edges, were −6.23, −6.72 and −6.15 ps.

### Static phase error over mismatch

The row static_phase_error_mismatch reads the pump bench at ss_hot over 10 mismatch samples (limit 40 ps), with `signoff sim signoff/swavelo.toml pump --corner ss_hot --samples 10 -j 2 --out build/pumpedges/mc8_ss_hot`. The signs were read from the sweep data of each sample folder.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| zero_charge_skew (ps) | +11.72 | +13.98 | +20.29 | +0.62 | +3.31 | +8.98 | −3.68 | −4.61 | +7.27 | +5.56 |

Every sample meets the row, the worst (sample 3) by 19.7 ps. The nominal run reads +2.42 ps, the ten samples have a mean of +6.3 ps and a sigma of 7.8 ps about it (signoff's sigma of the magnitudes is 5.91 ps), and the calibration and sweep of a sample took 0.95 to 1.58 CPU-minutes, 11.6 in all. The same samples with a 4 ps sweep step read within 0.1 ps of these (+11.76, +14.01, +20.39, +0.63, +3.34, +9.02, −3.70, −4.60, +7.32 and +5.60 ps, nominal +2.45 ps, 2.19 to 2.50 CPU-minutes a sample on a more loaded machine, build/pumpedges/mc_ss_hot). The samples draw mismatch for the reference buffer and the divider stages as well, so a sample number does not carry the same draw as in the earlier runs on stand-in edges (design failures), whose worst was −32.3 ps in sample 8.

Only four devices matter for the pump's share. A DC run at ss_hot moved the threshold of one device at a time by its own sigma and read the main slice's source minus sink current at VCM: the slice source and sink and their replicas in cp_bias gave about 1.0% and 1.2% of the slice current each per sigma with the 24/1 and 8/1 µm sizes, about 7 ps over the 320 ps on-time at ss_hot for 2.2%. Switches, cascodes, the replica amplifier and the mirrors stay below 0.07% each. The largest threshold shifts of the worst sample of the first attempt (sample 8) were in the PFD (fb side disarm device 2.9 sigma, ref side clock device 2.1 sigma), whose minimum devices have threshold sigmas of 15 to 55 mV in this kit.

### Spur bench

The spur bench (benches/spur.py, schematic) sweeps the same circuit with the real varactor on `vctrl`, holds it at the zero-charge skew for 28 reference cycles, reads the 125 MHz ripple over the last 16, and takes Kvco from a band 8 run of the oscillator at VCM ± 0.1 V with the oscillator deck's short start (oscillator note). It shares the pump bench's detector inputs, so it now has the loop's edges as well.

`signoff sim signoff/swavelo.toml spur --corner C --out build/pumpedges/spur_C` gave these figures (schematic, with the extracted prescaler in the oscillator run):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ref_spur_dbc | −74.07 | −80.96 | −68.98 |
| ripple_mv at 125 MHz | 0.3231 | 0.1465 | 0.6196 |
| kvco_mhz_per_v | 153.11 | 152.82 | 143.44 |
| zero_charge_skew_ps | −3.74 | +2.42 | −6.83 |
| lock_skew_ps | −8.02 | −1.57 | −11.72 |
| bench_cpu_min | 2.28 | 2.24 | 2.61 |

The last CI run (commit 2ce98eb) read −80.94 to −70.67 dBc on the stand-in edges, worst at ff_cold, and took 9.2 CPU-minutes for the three corners. The ripple at ff_cold rose with the new edges, and the worst spur is 1.7 dB higher, 27.0 dB inside the specification's −42 dBc. lock_skew_ps, the mean skew at the detector pins over the second half of the lock run, lies 4.0 to 4.9 ps below the sweep's zero at every corner. The lock run places the div16 source from the sweep's mean pin offset and steps at 20 ps throughout, and the cause of the gap was not looked into.

### Bench cost

The hold and current decks are the same circuit as before, so the change is in the calibration and the sweep. We ran those two decks of the bench before (commit 97e1faa) and after side by side at each corner, with scratch copies of the two benches (build/pumpedges/cpu8_old_C and cpu8_new_C), on the Intel Xeon Processor @ 2.00GHz with other work on the machine. The nominal runs are those of the results table, and a mismatch sample is one calibration and sweep.

| CPU-minutes | tt | ss_hot | ff_cold |
|---|---|---|---|
| calibration and sweep, before | 0.86 | 0.93 | 1.16 |
| calibration and sweep, after | 0.96 | 1.08 | 1.12 |
| nominal run, after (bench_cpu_min) | 6.84 | 7.66 | 7.21 |
| nominal run, before (after, less the change in the sweep) | 6.74 | 7.51 | 7.25 |
| ten mismatch samples, after | | 11.6 | |

The pulse guard, the divider stages and the kit's clock buffers added about 1.9 times the sweep's CPU time at a 4 ps sweep step (0.76 against 1.47 CPU-minutes at ss_hot, build/pumpedges/cpu_old_ss_hot and cpu_new_ss_hot), and the 8 ps step takes that back. Over the 13 runs of CI the bench should change by about 1.5 CPU-minutes, inside the spread that the same decks show from run to run. The last CI run took 40.3 CPU-minutes for the bench, 9.2 of them in the nominal run at ss_hot.

The hold run takes most of a nominal run. Its time points are set by the eight corners of the two pulse sources in each cycle, and the pumps, op-amp and bias make up two thirds of the cost of each Newton iteration. It drives the detector through one inverter on each input, because the reference buffer's clock branch rang from point to point under trap and took half of the run's Newton iterations at ff_cold (20.5 against 9.7 CPU-minutes there, 11.4 against 9.1 at tt, hold_offset_mv unchanged at 0.01246 and 0.01292). The hold and sweep decks save only the nodes that the bench reads, which took about 6% off the hold run. In the full hold runs vctrl and vcm stayed constant to the nanovolt that wrdata prints, so the figure is the follower's DC offset. Two phase walks (208 cycles) read the same hold offset at a fifth of the cost (build/lead/pump208_tt, pump208_ss_hot), but the row is defined over 1,056 cycles.

### Block bench

Schematic, block bench `cp_bench` (benches/blocks/cp.sp), trim code 4, ideal 20 µA into cp_bias. The tt and ff_cold columns are from the 24/1 and 8/1 µm source and sink, and the ss_hot column is from `signoff sim signoff/swavelo.toml cp_bench cp_bias_bench --corner ss_hot --samples 0 -j 2 --out build/h1/cpb_ss` with the present sizes. tt and ff_cold have not been run again.

| Figure | tt (24/1, 8/1) | ss_hot | ff_cold (24/1, 8/1) |
|---|---|---|---|
| up_ua | 23.93 | 24.07 | 23.87 |
| dn_ua | 23.93 | 24.06 | 23.87 |
| mismatch_pct at VCM | 0.002 | 0.001 | 0.002 |
| up_spread_pct over VCM ± 0.35 V | 0.15 | 0.16 | 0.15 |
| dn_spread_pct over VCM ± 0.35 V | 0.16 | 0.14 | 0.20 |

The row pump_match holds mismatch_pct under 2%, the pump's share of the static phase error budget, at every corner. It is the row that the planted circuit fault of the pumps is aimed at (tests/faults/cp_bias_replica_inputs_swapped.patch swaps the replica amplifier's inputs in cp_bias). With the patch applied to a copy of commit 5f3f707, `signoff sim signoff/swavelo.toml cp_bench --corner C` gave a mismatch of 13.84% at tt, 13.90% at ss_hot and 13.90% at ff_cold (dn_ua 27.37 to 27.66 against up_ua 23.83 to 24.06), against 0.0013 to 0.0020% without it (2026-12-21, schematic). The bench takes 21 to 32 s a corner. The pump bench's changes leave cp_bench and cp_bias as they were, and with the patch applied to a copy of this tree the bench again read 13.90% at tt (`signoff sim signoff/swavelo.toml cp_bench --corner tt`, 13 s).

## Design failures

- The first dump buffer had a 10 µA tail. When the DC bench steered one half of all six slices into `dump`, the buffer lost `dump` and the source and sink currents at VCM read 9% apart. The tail now has 120 units (up to 120 µA), which covers the 96 µA that UP or DN alone steers into `dump` from the six slices.
- The first cascode bias diode for `vbpc` was too weak and put 0.56 V across the source device at tt. It was resized to 2/1 µm, which leaves 0.2 V at tt and 0.24 V at ss_hot.
- The PMOS switches were first 4 µm wide and the NMOS switches 2 µm. The UP line then carried twice the gate load of the DN line. Equal 3 µm switches removed that, but the static phase error stayed near 27 ps at tt.
- Aligning the PFD's output crossings to within 5 ps did not bring the static phase error down. It rose to 41.9 ps at ss_hot with a cross-coupled pair on the PFD outputs and was 35.1 ps with doubled drivers. The cause is the rail steering described under Switching. The PFD now ends DN later by a fixed amount (PFD note), which brought the bench from 26.8 ps at tt (build/h1/pump0_tt) and 29.0 ps at ss_hot to 6.2 to 6.7 ps on the stand-in edges below.
- The source and sink at 24/1 and 8/1 µm gave 2.2% of current mismatch per sigma between the main slice and the replica. They are now four times the area.
- Over mismatch at ss_hot, the first pump and PFD gave −29.0 ps nominal and 68.4 ps in sample 8 (sigma 18.6 ps). With the PFD drivers doubled, the pass gates retuned and the slice source and sink at four times the area, sample 8 reached about −72 ps at the edge of the sweep, −35.1 ps nominal (build/h1/mc1, sigma 16.7 ps). With the PFD's clock pairs, disarm and clear devices at four times the area and the DN offset capacitor, the stand-in edges gave −6.7 ps nominal and 9.8, 0.5, 12.7, −2.2, 17.9, 12.2, −2.4, −32.3, −3.2 and −1.7 ps over the samples (build/h1/mc2, sigma 14.1 ps).
- The pump bench drove the detector through a 20 fF wire from the reference buffer (62 ps rise at tt) and through one inverter the size of the TSPC output stage (117 ps), while the loop gives it about 32 ps from the reference buffer and 70 to 90 ps from the tap32 driver (the design review, R4-3). It read −6.23, −6.72 and −6.15 ps at tt, ss_hot and ff_cold, against loop open-loop zeros of −3.12, +3.77 and −7.80 ps, so its mismatch samples described a detector that the loop never drives. The bench now has the top's reference buffer and tap32 driver with the top's loads.
- With the loop's edges and the bench's old 200 ps largest step, the sweep read −9.43, −4.06 and −6.22 ps at tt, ss_hot and ff_cold (1.7 to 2.1 CPU-minutes each for the calibration and the sweep), 6.3 and 7.8 ps from the loop at tt and ss_hot. The top's 15 fF wire on the four detector outputs and 20 fF on `dump` moved tt further, to −11.78 ps. A 20 ps largest step everywhere read −3.69 ps at tt and took 4.4 CPU-minutes. With the slower stand-in edges the 200 ps step had been adequate (−6.2 against −6.3 ps at a 10 ps step, loop note), but the sharper edges leave the pulse ends to the truncation error control. A pwl source with corners every 20 ps around each edge bounded the step as well (−3.65 ps), but ngspice cut the step after every corner, which gave 42,745 time points against 38,924 for the uniform step. The Verilog-A guard bounds the step without breakpoints and read −3.78 ps with 16,222 points, −3.89 ps at a 10 ps bound, and −3.78 ps with the 1 ns step between the windows (15,704 points). All of these are scratch runs in build/pumpedges.
- On the stand-in edges and with the 200 ps largest step, a sweep step of 8 ps in place of 4 ps took a third off the sweep and moved the nominal figure at ff_cold only from 6.15 to 6.03 ps, but it moved sample 1 at ss_hot from 9.76 to 12.40 ps (build/s3a/sample1_ss_hot). A sweep from −60 to +60 ps moved the figures by up to 6.3 ps (ss_hot nominal 10.38 against 6.72 ps, sample 8 33.10 against 32.28 ps, build/lead/span60_run), because the lag of the op-amp and the proportional node does not cancel exactly between the two ramps. With the pulse guard the 8 ps step reads −3.74 ps at tt and −6.82 ps at ff_cold against −3.78 and −6.65 ps with 4 ps, and +11.72, +13.98 and +20.29 ps in ss_hot samples 1 to 3 against +11.76, +14.01 and +20.39 ps, at about two thirds of the sweep's CPU time (scratch runs build/pumpedges/st8n_tt, st8n_ff_cold and st8_ss_hot, and the 4 ps runs build/pumpedges/pump_tt, pump_ff_cold and mc_ss_hot). The sweep now takes 8 ps a cycle and keeps the ±80 ps span.
- The pump bench first loaded ref_clk with the logic clock buffer's input alone. With 40 fF of wire added there, sample 1 at ss_hot read 8.64 ps in place of 9.76 ps on the stand-in edges (build/s3a/sample1_ss_hot_clk), so the clock load reaches the detector through the buffer's shared input stage. ref_clk now carries the loads that the top puts on it.
- The hold run first kept the reference buffer. The nominal run then took 13.4 CPU-minutes at tt and 23.2 at ff_cold in CI, against 11.2 and 11.6 with the inverter (build/s3a/pump_new_tt and pump_new_ff_cold), every figure unchanged to the printed digit.
- Faster hold runs were tried at ff_cold on a 41-cycle copy: trtol from 7 to 100, reltol 2e-3, vntol, abstol, chgtol, gmin, gear and a 200 ps step limit moved the total iterations by about 10% at most. Device bypass moved vctrl by 79 mV, and chgtol 1e-12 moved the sweep's figure from 6.23 to 25.25 ps, so neither is used. The five auxiliary slices as one instance with m=5 did not behave as five slices in ngspice (spur bench −90.2 against −75.9 dBc at tt, build/lead/spurm5_tt), so every slice is its own instance.

## Open issues

- The loop bench's settling and open-loop runs load ref_clk with a 5 fF estimate for the output buffer and leave tap64 unloaded, while the pump bench has the logic's root clock buffers on both. Neither deck has the drawn routes.
- The tt and ff_cold block bench columns are from the first source and sink sizes.
- The PFD's reset delay grew to 416 ps at tt and 531 ps at ss_hot with its last changes (PFD note). The on-time of every slice grows with it, and so does the share of the pump current mismatch in the static phase error.
- A switch pair that steered at the crossing would need its common node well below the output, which the headroom does not allow with these devices. The fixed PFD offset holds only as long as the output edges keep their present shapes, so any change to the PFD drivers, the switch sizes, the reference buffer or the tap32 driver needs a new pump bench run at all three corners.
