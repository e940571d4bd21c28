# Charge pump bias (cp_bias)

## Design

cp_bias turns the 20 µA from the bias block into the four gate voltages of the pump slices, sets the slice current with the trim code, makes the sink match the source at VCM, and holds the pumps' `dump` node at VCM.

- **Trim mirror.** The 20 µA enters an nfet diode of 2/2 µm units. The trim output is a group of the same units sinking from the PMOS reference, which is a copy of the slice source and cascode, so `vbp` carries exactly the slice current. trim0 and trim1 switch 3 and 5 units into the output beside 24 fixed units. trim2 takes 10 of the 30 diode units out of the input diode, which multiplies the output by 1.5.
- **Cascode gates.** `vbpc` comes from a weak pfet diode fed by 8 units from the input diode, and `vbnc` from a weak nfet diode fed by a quarter-size copy of the slice source. Each leaves about 0.2 to 0.25 V across the slice's source or sink device.
- **Replica.** A copy of the slice has both output switches held on, so its output (`rep`) carries the source minus the sink. A 1 pF MIM capacitor on `rep` sets the dominant pole of the replica loop. An nfet pair compares `rep` with `vcm` and mirrors its `rep` side into the sink diode that makes `vbn`, against a fixed sink of half its tail. The loop settles with the replica's sink equal to its source at VCM, to within the pair's offset.
- **Dump buffer.** A five-transistor amplifier in unity gain drives `dump` to `vcm`, with a 1 pF MIM capacitor on `dump`. Its tail has 120 units (120 µA with trim2 high, 80 µA with trim2 low), so it can take most of the 96 µA that six slices steer into `dump` while only UP or only DN is active, and the capacitor holds the rest through a short pulse.
- **Power-down.** pd = 1 shorts the input diode and pulls every gate line to its off rail, so all currents stop, including the slices'.

The slice current at code c is 24 µA × 1.104^(c − 4) as the target, which is 0.70 to 1.40 of nominal divided by 1.04. With integer units the mirror reaches it within 3%.

| Port | Direction | Function |
|---|---|---|
| ibias | input | 20 µA from the bias block, into the input diode |
| trim2, trim1, trim0 | input | trim code, CMOS levels |
| vcm | input | VCM from the bias block, gate load only |
| vbp, vbpc, vbn, vbnc | output | slice gate voltages |
| dump | output | steered-off node of every slice, held at VCM |
| pd | input | 1 turns everything off |
| vdd, vss | supply | |

## Results

Schematic, block bench `cp_bias_bench` (benches/blocks/cp_bias.sp), with an ideal 20 µA into ibias and six slices, two of them held at VCM. The ss_hot column is from `signoff sim signoff/swavelo.toml cp_bench cp_bias_bench --corner ss_hot --samples 0 -j 2` with the present sizes. The tt and ff_cold columns are from the first sizes (24/1 µm sources, 8/1 µm sinks) and have not been run again.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| code0_ua (target 16.15) | 16.06 | 16.16 | 15.99 |
| code1_ua (target 17.83) | 18.03 | 18.14 | 17.98 |
| code2_ua (target 19.68) | 19.33 | 19.46 | 19.27 |
| code3_ua (target 21.74) | 21.28 | 21.42 | 21.24 |
| code4_ua (target 24.00) | 23.93 | 24.07 | 23.87 |
| code5_ua (target 26.50) | 26.87 | 27.00 | 26.83 |
| code6_ua (target 29.25) | 28.81 | 28.96 | 28.76 |
| code7_ua (target 32.29) | 31.71 | 31.86 | 31.68 |
| replica_mismatch_pct | 0.002 | 0.001 | 0.002 |
| replica_offset_mv | 4.5 | 4.4 | 4.5 |
| dump_offset_mv | 3.6 | 2.4 | 4.2 |
| supply_ua | 381 | 378 | 383 |
| pd_supply_ua | 0.0007 | 0.018 | 0.0002 |

supply_ua counts cp_bias and the six slices, without the 20 µA of ibias.

## Design failures

- **Dump buffer too weak.** The first dump buffer had a 10 µA tail and lost `dump` when six slices steered one half there, which pulled the source and sink currents 9% apart in the DC bench. The tail was raised to 120 units.
- **vbpc too low.** The first `vbpc` diode (1/4 µm) put `vbpc` at 0.05 V and 0.56 V across the source device. It is now 2/1 µm.
- **Replica mismatch.** The replica's source and sink were as small as the slice's first cut (24/1 and 8/1 µm), and their thresholds counted as much as the main slice's in the static phase error over mismatch. The replica, the PMOS reference, the copy that feeds the sink diode and the sink diode now follow the slice at 48/2 and 16/2 µm, and the quarter copy for `vbnc` is 12/2 µm, so every ratio is kept.

## Open issues

- The trim steps come out between 1.07 and 1.12 instead of 1.104 because the unit counts are integers. The spread stays within the half-step share of the loop gain budget.
- The replica loop has not been checked for stability by an AC or step run. Its transient behaviour has only been seen inside the pump bench, where `vbn` shows no ringing.
