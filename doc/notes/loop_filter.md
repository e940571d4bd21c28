# Loop filter

The loop filter is the dual-path active filter of the architecture. The main pump drives the inverting input (main) of the op-amp, which integrates onto C2. The auxiliary pump drives R1 and C1 at the non-inverting input (aux), and R1 returns to vcm. The op-amp output carries the sum of both paths and reaches vctrl through R4, with C4 to ground. The block is a parent and contains only the opamp leaf and PDK devices.

| Element | Value | Device |
|---|---|---|
| C2 | 4.2 pF | four cap_mim_m3_1 of 22.77 x 22.77 um, main to the op-amp output |
| R1 | 21.5 kohm, 22.3 kohm with the vcm buffer | res_high_po w = 1 um, l = 65 um, aux to vcm |
| C1 | 0.45 pF | cap_mim_m3_1 14.85 x 14.85 um, aux to vss |
| R4 | 5 kohm | res_high_po w = 1 um, l = 14.3 um |
| C4 | 1.0 pF | cap_mim_m3_1 22.21 x 22.21 um, vctrl to vss |
| Hold switch | nfet_01v8 4 / 0.15 um, two fingers | across C2, gate on hold |
| Wire loads | 20 fF on main and aux, 30 fF on vctrl | estimates |

## Sizing

The filter is sized for a Kvco of 150 MHz/V and a main slice of 24 uA at trim code 4, so that the trim sits mid-range and can move both ways at every corner (see Design failures for the first filter):

- R1 keeps the loop gain. I·B·R1 = 2π·N·fc/Kvco = 2.68 V at fc = 2.0 MHz, which with 24 uA and B = 5 gives 22.3 kohm. The vcm buffer adds about 0.8 kohm, so the resistor itself is 21.5 kohm.
- C2 sets the zero at fc/6 = 0.33 MHz through R1·(C1 + 5·C2), which gives 4.2 pF.
- C1 keeps its pole near 8·fc = 16 MHz, which gives 0.45 pF.
- R4 and C4 are unchanged.

The proportional node moves about 0.27 V per ns of phase error (120 uA over C1). The integrating path gains I/C2 = 5.7 mV per ns of error per cycle.

The res_high_po sheet in this PDK is about 330 ohm per square at w = 1 um, and every resistor length was set from a simulated value. R1 uses the same width as the reference resistor in the bias block, so that the pump current times R1 does not follow the resistor corner. The vcm buffer adds its output impedance to R1 in the proportional path, and R1 was shortened until the filter bench read 22.3 kohm at tt.

## Hold

When hold is high the switch shorts C2 and the op-amp becomes a follower of aux, which sits at vcm through R1. The switch gate is at vdd and both of its ends are near vcm, so it has little overdrive. Its on-resistance at vcm is 2.6 kohm at tt, 4.8 kohm at ss_hot and 0.8 kohm at ff_cold (DC runs of the device alone). With C2 at ss_hot (4.7 pF) that is a 23 ns time constant, so a 0.6 V charge on C2 falls below 10 mV within 95 ns, well inside the 32 reference cycles that the search allows before a window. The channel holds about 1 fF, and the charge injected at release moves vctrl by under 1 mV in the bench.

## Bench

benches/blocks/loop_filter.sp drives three copies of the schematic with AC currents in the UP direction. The main pump sinks 1 A from main in the first copy, the auxiliary pump sources 1 A into aux in the second, and the third takes both with the auxiliary current five times the main one. Each copy has its own bias block, because the auxiliary current returns through vcm and a shared buffer would couple the copies. A 10 Gohm resistor from vctrl to main gives the integrator a DC operating point. The pump drains are stood in by 20 fF on main and 0.1 pF on aux, and the varactor by 0.3 pF on vctrl.

The zero is read where the combined transimpedance lags the auxiliary path by 45 degrees. The ratio of the two cancels the op-amp and the R4 C4 pole and leaves (1 + s R1 (C1 + 5 C2)) / (s 5 R1 C2), so the reading needs no correction for the other poles. C2 and R1 are read from the magnitudes at 10 kHz. A fourth copy sits in hold for the DC offset and is released at 100 ns to show the injection step.

Results of the schematic, loop_filter_bench (`signoff sim signoff/swavelo.toml loop_filter_bench --corner CORNER`, with R1 = 65 um):

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| zero_khz | 330.5 | 245.5 | 448.2 |
| c2_pf | 4.20 | 4.73 | 3.71 |
| r1_kohm (with vcm) | 22.30 | 26.70 | 18.63 |
| hold_offset_mv | 0.013 | 0.020 | 0.012 |
| release_step_mv | 0.52 | 0.43 | 0.64 |

The expected zero at tt is 1 / (2 pi R1 (C1 + 5 C2)) = 333 kHz with the ideal C1. The measured 330 kHz is slightly lower because the aux node also carries the pump drains, the wire and the op-amp input, about 0.2 pF in all. The spread between corners follows the PDK, which moves res_high_po and cap_mim_m3_1 together, so R1 C2 is 26% low at ff_cold, as it was with the first filter. The release step is smaller than before because the same channel charge now lands on a larger C2.

The op-amp's stability was checked with the new C2 on a copy of the op-amp bench (benches/blocks/opamp.sp with the four C2 units at 22.77 um, run with signoff sim at each corner). The phase margin at unity gain was 89.2, 86.2 and 92.3 degrees and the gain margin 14.4, 16.9 and 12.3 dB at tt, ss_hot and ff_cold, within 0.1 degree and 0.1 dB of the figures with the first C2. The op-amp drives C2 as a follower at high frequency, so the larger C2 barely moves its feedback factor, and C1 sits at the non-inverting input, outside the op-amp's loop. The op-amp bench itself still carries the first C2.

The crossings of the corners were run outside signoff only with the first filter, and have not been repeated with the present sizes. With ss devices at 1.71 V and -40 C that filter's zero was at 262 kHz, the hold offset 0.004 mV and the release step 0.57 mV, and with ff devices at 1.71 V and 125 C they were 399 kHz, 0.046 mV and 0.91 mV.

## Design failures

- **First filter sized for 100 MHz/V.** The oscillator came out with a Kvco of 137 to 170 MHz/V at the lock point over the three corners, against the 100 MHz/V that the filter was first sized for. With the first filter (R1 = 33.5 kohm, C2 = 2.85 pF, C1 = 0.30 pF) the pump trim had to sit at code 0 at tt and ss_hot to hold the loop bandwidth, with no room left to correct downward. The filter was sized again for 150 MHz/V and 24 uA at code 4 (see Sizing). The proportional node moves as before, because the auxiliary current and C1 grew together, and the integrating path gains 5.7 mV per ns of error per cycle against 5.6 before, so the loop's response is nearly that of the first filter at code 0.
- **Hold switch too weak.** The first hold switch was 1 / 0.15 um. A DC run showed 22 kohm at ss_hot, which with C2 gives a 72 ns time constant and about 300 ns to settle within 10 mV, longer than the 256 ns before a search window. The switch is now 4 um wide.
- **C2 units twice too large.** The first C2 units were sized for half of C2 each, so the four made 5.7 pF and the first tt run read the zero at 131 kHz. The unit is now 18.72 um square.
- **Shared bias in the bench.** In the first bench the three copies shared one bias block. The AC currents of the other copies returned through vcm and R1 read 58.6 kohm. Every copy now has its own bias.
- **vcm buffer in series with R1.** With separate bias blocks the next tt run read R1 as 35.2 kohm against about 33.5 kohm for the resistor alone. The first vcm buffer, a five-transistor amplifier, added about 1.7 kohm, or 5% of R1. The buffer was redesigned (see the bias note) and R1 shortened for the remaining 0.5 kohm.
- **timestep too small at the end.** ngspice stopped with "timestep too small" exactly at the end of the release transient whenever a maximum step was given to tran. The bench gives no maximum step and sets method=trap in the deck.

## Open items

- The switch leakage in lock and the noise of R1, R4 and the op-amp are left to the pump bench and the noise budget.
