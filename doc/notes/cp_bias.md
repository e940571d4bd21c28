# Charge pump bias (cp_bias)

## Design

cp_bias turns the 20 µA from the bias block into the four gate voltages of the pump slices, sets the slice current with the trim code, makes the sink match the source at VCM, and holds the pumps' `dump` node at VCM.

- **Trim mirror.** The 20 µA enters an nfet diode of 2/2 µm units. The trim output is a group of the same units sinking from the PMOS reference, which is a copy of the slice source and cascode, so `vbp` carries exactly the slice current. trim0 and trim1 switch 3 and 5 units into the output beside 24 fixed units. trim2 takes 10 of the 30 diode units out of the input diode, which multiplies the output by 1.5.
- **Cascode gates.** `vbpc` comes from a weak pfet diode fed by 8 units from the input diode, and `vbnc` from a weak nfet diode fed by a quarter-size copy of the slice source. Each leaves about 0.2 to 0.25 V across the slice's source or sink device.
- **Replica.** A copy of the slice has both output switches held on, so its output (`rep`) carries the source minus the sink. A 1 pF MIM capacitor on `rep` sets the dominant pole of the replica loop. An nfet pair compares `rep` with `vcm` and mirrors its `rep` side into the sink diode that makes `vbn`, against a fixed sink of half its tail. The loop settles with the replica's sink equal to its source at VCM, to within the pair's offset.
- **Dump buffer.** A five-transistor amplifier in unity gain drives `dump` to `vcm`, with a 1 pF MIM capacitor on `dump`. Its tail has 120 units, so it can source or sink the 96 µA that six slices steer into `dump` when only UP or only DN is active.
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

Schematic, block bench `cp_bias_bench` (benches/blocks/cp_bias.sp), with an ideal 20 µA into ibias and six slices, two of them held at VCM:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| code0_ua (target 16.15) | @CBB_C0_TT@ | @CBB_C0_SS@ | @CBB_C0_FF@ |
| code1_ua (target 17.83) | @CBB_C1_TT@ | @CBB_C1_SS@ | @CBB_C1_FF@ |
| code2_ua (target 19.68) | @CBB_C2_TT@ | @CBB_C2_SS@ | @CBB_C2_FF@ |
| code3_ua (target 21.74) | @CBB_C3_TT@ | @CBB_C3_SS@ | @CBB_C3_FF@ |
| code4_ua (target 24.00) | @CBB_C4_TT@ | @CBB_C4_SS@ | @CBB_C4_FF@ |
| code5_ua (target 26.50) | @CBB_C5_TT@ | @CBB_C5_SS@ | @CBB_C5_FF@ |
| code6_ua (target 29.25) | @CBB_C6_TT@ | @CBB_C6_SS@ | @CBB_C6_FF@ |
| code7_ua (target 32.29) | @CBB_C7_TT@ | @CBB_C7_SS@ | @CBB_C7_FF@ |
| replica_mismatch_pct | @CBB_RM_TT@ | @CBB_RM_SS@ | @CBB_RM_FF@ |
| replica_offset_mv | @CBB_RO_TT@ | @CBB_RO_SS@ | @CBB_RO_FF@ |
| dump_offset_mv | @CBB_DO_TT@ | @CBB_DO_SS@ | @CBB_DO_FF@ |
| supply_ua | @CBB_SU_TT@ | @CBB_SU_SS@ | @CBB_SU_FF@ |
| pd_supply_ua | @CBB_PD_TT@ | @CBB_PD_SS@ | @CBB_PD_FF@ |

supply_ua counts cp_bias and the six slices, without the 20 µA of ibias.

## Design failures

- The first dump buffer had a 10 µA tail and lost `dump` whenever one slice steered its whole current there, which pulled the slice currents 9% apart in the DC bench. The tail was raised to 120 units.
- The first `vbpc` diode (1/4 µm) put `vbpc` at 0.05 V and 0.56 V across the source device. It is now 2/1 µm.

## Open issues

- The trim steps come out between 1.07 and 1.12 instead of 1.104 because the unit counts are integers. The spread stays within the half-step share of the loop gain budget.
- The replica loop has not been checked for stability by an AC or step run. Its transient behaviour has only been seen inside the pump bench, where `vbn` shows no ringing.
