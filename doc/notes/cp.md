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

- The source (24/1 µm) and sink (8/1 µm) are long for matching and wide for a low overdrive, so that two saturated devices and a switch fit in the 0.5 V left above and below the output at ss_hot with the output at VCM ± 0.35 V.
- The cascode gates from cp_bias leave about 0.2 to 0.25 V across the source and sink devices.
- All four switches are 3/0.15 µm. Equal switch sizes give each PFD output the same gate load (six gates), and the drop across a switch stays under 50 mV at 32 µA (code 7).

## Results

Schematic, block bench `cp_bench` (benches/blocks/cp.sp), trim code 4, ideal 20 µA into cp_bias:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| up_ua | 23.93 | 24.09 | 23.87 |
| dn_ua | 23.93 | 24.09 | 23.87 |
| mismatch_pct at VCM | 0.002 | 0.002 | 0.002 |
| up_spread_pct over VCM ± 0.35 V | 0.15 | 0.20 | 0.15 |
| dn_spread_pct over VCM ± 0.35 V | 0.16 | 0.18 | 0.20 |

The pump bench (benches/pump.py, schematic, bias block and cp_bias at code 4, PFD, both pumps and the loop filter) gave these figures. The compliance columns are the offsets from VCM over which a slice stays within 1% of its current at VCM, clipped at the ramp's 0.6 V.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| static_phase_error_ps | 25.7 | 29.0 | 24.7 |
| hold_offset_mv | 0.013 | 0.029 | 0.012 |
| main_ua | 23.95 | 19.24 | 29.86 |
| aux_ua | 119.7 | 96.2 | 149.3 |
| compliance_below_mv | 600 | 530 | 600 |
| compliance_above_mv | 562 | 494 | 600 |

The pump current follows VCM/R of the bias block, so it is 20% low at ss_hot and 25% high at ff_cold by design (I·R1 stays constant). The mismatch run at ss_hot (row static_phase_error_mismatch) has not been run yet.

The spur bench (benches/spur.py, schematic) holds the same circuit at the zero-charge skew with the real varactor on `vctrl`, and takes Kvco from a band 8 run of the oscillator at VCM ± 0.1 V.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ripple_mv at 125 MHz | 0.30 | 0.10 | 0.75 |
| kvco_mhz_per_v | 148.1 | 148.1 | 143.8 |
| ref_spur_dbc | −75.0 | −84.4 | −67.3 |

One pump bench run takes 7 to 10 minutes of CPU on one thread (about 7 at tt and ss_hot, 10 at ff_cold). Most of it is the 1,056-cycle hold run, whose time is set by the clock edges. A spur bench run takes about 1.5 minutes.

## Design failures

- The first dump buffer had a 10 µA tail. When the DC bench steered one half of all six slices into `dump`, the buffer lost `dump` and the source and sink currents at VCM read 9% apart. The tail now has 120 units (up to 120 µA), which covers the 96 µA that UP or DN alone steers into `dump` from the six slices.
- The first cascode bias diode for `vbpc` was too weak and put 0.56 V across the source device at tt. It was resized to 2/1 µm, which leaves 0.2 V at tt and 0.24 V at ss_hot.
- The PMOS switches were first 4 µm wide and the NMOS switches 2 µm. The UP line then carried twice the gate load of the DN line. Equal 3 µm switches removed that, but the static phase error stayed near 26 ps at tt because of the PFD output timing described below.

## Open issues

The static phase error comes from the PFD, not from current mismatch (the slices match within 0.01% at VCM). At zero skew at the PFD pins (tt), UP rises 216 ps after the reference edge and lasts 246 ps, while DNB falls at 243 ps and lasts 212 ps. The main slice sinks on UP and sources on DNB, so its sink window is 34 ps longer and the loop settles with the feedback about 26 ps early. The auxiliary pump pairs UPB with DN and sees the opposite skew, but it only moves the proportional node. The PFD's true and complement outputs must switch within a few ps of each other for the static phase error to drop.
