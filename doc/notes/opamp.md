# Op-amp

The op-amp is the adder of the loop filter. It is a two-stage Miller amplifier whose first stage is a folded cascode with complementary input pairs, so that the proportional kick can take aux anywhere from 0.15 to 1.55 V at 1.71 V. In the filter it works as an integrator with C2 from out to inn, and at high frequency it is a unity-gain follower of inp driving R4, C4 and the varactor.

| Part | Devices | Current at 20 uA bias |
|---|---|---|
| nfet pair | nfet_01v8_lvt 10 / 0.5 um each | 40 uA tail |
| pfet pair | pfet_01v8_lvt 40 / 0.5 um each, body on the tail | 40 uA tail |
| Folding sources | pfet_01v8_lvt 40 / 1 um | 50 uA each |
| Cascodes | pfet_01v8_lvt 10 / 0.35 um, nfet_01v8 5 / 0.5 um | 30 uA each |
| Bottom mirror | nfet_01v8 5 / 0.5 um, gates on the diode-side cascode drain | 50 uA each |
| Output stage | nfet_01v8 20 / 0.5 um, pfet_01v8_lvt 160 / 1 um source | 200 uA |
| Compensation | 0.66 pF cap_mim_m3_1 with 0.68 kohm res_high_po | |

The output nfet has four times the width and current of a bottom mirror device, so its gate (fy) sits at the mirror gate (fx) when the first stage is balanced. The systematic offset is then set only by the drain voltage difference and is below 0.1 mV at every corner. The 20 uA on ibias enters an nfet diode, and every other current is a ratio of it, so the op-amp scales with the VCM / R current of the bias block.

Both input pairs use low-threshold devices. The standard pfet_01v8 needs 1.0 to 1.3 V of source-gate voltage at these currents, so a standard pfet pair would be off at 0.9 V and would leave a gap in the middle of the range. With lvt devices both pairs conduct at vcm, which is also where the gain bandwidth is specified.

pd turns the block off. It pulls the nfet bias to vss, the pfet bias to vdd and the output to vss, and the 20 uA from the bias block is then sunk by the pull-down.

## Bench

benches/blocks/opamp.sp runs three copies of the schematic, each fed by a bias block as in the loop. The open-loop copy has its inverting input driven through 1 F while 1 Gohm closes the loop at DC. C2 goes from out to a replica of the inn node (0.15 pF for the gates, one pump drain and the wire), and R4, C4 and a 0.3 pF varactor stand-in hang on the output, so the AC response is open loop with the filter's load. A second copy is a unity follower at vcm for the offset and the current. The third copy closes its DC loop through a level shift, so the input common mode can be swept at a fixed output and the output swept at a fixed input. The input range and the swing end at the last 25 mV step where the open-loop gain still reaches 60 dB. A 6 dB criterion would stop where one pair turns off, which halves the gain by design. The sweeps stop 50 mV short of each rail.

Results of the schematic, opamp_bench (current_ua excludes the 20 uA on ibias):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| gain_db | 83.1 | 80.7 | 85.0 |
| gbw_mhz | 119 | 72.4 | 196 |
| phase_margin_deg | 89.3 | 86.2 | 92.4 |
| gain_margin_db | 14.4 | 16.9 | 12.3 |
| offset_mv | 0.013 | 0.020 | 0.012 |
| icmr_low_v | 0.05 | 0.054 | 0.071 |
| icmr_high_v | 1.75 | 1.65 | 1.82 |
| swing_low_v | 0.20 | 0.23 | 0.17 |
| swing_high_v | 1.65 | 1.53 | 1.75 |
| current_ua | 387 | 311 | 484 |

We also ran the deck outside signoff at the two crossings of the corners, with the ss_hot and ff_cold model headers edited for temperature and supply:

| Figure | ss, 1.71 V, -40 C | ff, 1.71 V, 125 C |
|---|---|---|
| gbw_mhz | 108 | 112 |
| phase_margin_deg | 94.7 | 81.6 |
| icmr_low_v to icmr_high_v | 0.053 to 1.65 | 0.106 to 1.66 |
| swing_low_v to swing_high_v | 0.15 to 1.58 | 0.26 to 1.48 |

## Design failures

- **Gain bandwidth short at ss_hot.** The first cut used a 1.25 pF compensation capacitor and gave 44.5 MHz of gain bandwidth at ss_hot. We reduced it to 0.66 pF and the zero resistor from 1.4 to 0.68 kohm, which keeps 12 dB or more of gain margin against the rising gain above 300 MHz that R4 and the zero resistor cause.
- **Output swing at ss_hot.** The output swing at ss_hot first ended at 1.28 V because the output pfet left the saturation region. Every pfet in the mirror family was made four times wider. The output nfet and the bottom mirror were widened together, so the offset stayed low.
- **Gain at low input, fast and hot.** At the fast and hot crossing the gain with the input at 0.15 V fell to 59 dB, because the lvt pfet pair had only 0.11 V across it. The pfet pair was lengthened from 0.35 to 0.5 um to raise its gate voltage, and the cascode diode was narrowed so the bottom mirror keeps about 0.2 V at ss_hot and at the cold crossing.

## Open items

- At the fast and hot crossing the swing reaches 1.48 V with 60 dB of gain, 20 mV short of 1.5 V.
- Mismatch and noise have not been run. The noise budget takes the op-amp's .noise from the model work.
