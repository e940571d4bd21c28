# Analog top and the transistor loop bench

## Top

blocks/swavelo_analog.spice connects the leaf blocks and the three parents (loop_filter, oscillator, divider) and carries the wire load estimates between them. The main pump slice takes the detector's UP on its dn inputs, so a leading reference sinks current from the integrator's inverting input and raises vctrl, while the five auxiliary slices source into R1 || C1. The divider's reset (div_rst) is a port of its own, apart from hold, so tap64 keeps running while the loop is held for the band search. The reference buffer's second output (ref_clk) is a top port for the logic clock and cfg_clk, and pd does not stop it.

## Loop bench

benches/loop.py runs the whole top on transistors at the corner that signoff gives it. Each step is its own ngspice run in the run folder:

1. The band is chosen from the oscillator's own frequencies at this corner. The oscillator with its real loads (divider, output buffer, bias) is run at vctrl = VCM, starting from band 8 and stepping by the measured band spacing until the band nearest 4.000 GHz is bracketed.
2. The control voltage for 4.000 GHz and Kvco come from the top itself, free-running with C2 preset by `.ic`, the detector idle and the divider held, at VCM +- 0.1 V in that band.
3. The pump trim is the code that brings the pump current times Kvco back to its nominal product (24 uA at 100 MHz/V), in steps of 1.104, as the logic's trim will.
4. A run with the reference held low finds the first feedback edge after div_rst falls, and a short run finds the reference buffer's delay into the detector. The reference's first edge is then placed 0.6 ns before (early) and 0.6 ns after (late) the first feedback edge at the detector.
5. The two lock runs start from the preset band, trim and vctrl, and a third run counts tap64 with hold high.

The tank starts from `.ic` at its running common mode with a 1 mA, 100 ps kick, the integrator from `.ic` on both plates of C2, and the SCL latches from `.ic` on their outputs. Hold is high only at the operating point and for the first 100 ps, which resets the detector. The lock runs use a 10 ps maximum step.

The bench prints start_phase_error_ps and phase_error_ps (the largest error over the last 32 reference cycles) for each run, settle_us (the later of the two runs to settle within 50 ps), power_mw (the whole top over the last 200 ns of the early run, at the 4.0 GHz tap into 100 fF), out_duty_pct, out_missed_cycles (clk_out cycles that miss 20% or 80% of vdd over the last 32 reference cycles, for each run), the extremes of the proportional node against VCM for each start (prop_up_early_mv and so on), the locked frequency, and hold_tap64_missing.

## Results

The table gives the runs of benches/loop.py made while the bench was built, on the schematic of every block, with 1.2 us lock runs (the signoff run's own figures are in the README's table). The early start has the reference 0.6 ns ahead of the feedback, the late start 0.6 ns behind.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, trim code | 9, 0 | 12, 0 | 6, 1 |
| Kvco in the top (MHz/V) | 155 | 170 | 137 |
| vctrl preset (V) | 0.948 | 0.952 | 0.925 |
| start error, early / late (ps) | 568 / 632 | 568 / 632 | 569 / 631 |
| worst error over the last 32 cycles, early / late (ps) | 41.8 / 33.6 | 49.0 / 36.6 | 32.8 / 30.4 |
| settling within 50 ps (us) | 0.70 | 0.88 | 0.59 |
| proportional node above / below VCM (mV) | 200 / 189 | 166 / 159 | 263 / 253 |
| power (mW) | 17.5 | 13.8 | 22.1 |
| clk_out duty (%) | 49.5 | 46.8 | 51.3 |
| clk_out cycles missed | 0 | 0 | 0 |
| tap64 edges missed in hold | 0 | 0 | 0 |
| bench wall time on the shared machine (min) | 17.5 | 18.9 | 22.1 |

The CI signoff run (commit 205a179, 1.5 us lock runs) gave 39.7 and 37.5 ps at tt, 45.5 and 40.1 ps at ss_hot, and 32.2 and 30.9 ps at ff_cold over the last 32 cycles (early and late), with the same presets, power and clk_out figures as above. One lock run took 1,495 s and 1,555 s of ngspice analysis time at tt there, with eight cores shared by every bench. doc/plots/lock_transient.png is the tt pair of that run.

Both starts settle toward a static phase error of about -36 ps at tt and -40 ps at ss_hot, with the feedback early. The pump bench reads 25.7 ps untrimmed at tt, at code 4. In the loop the pump runs at code 0 (16 uA), so the same charge from switch injection and leakage on the integrator node costs more time, and it takes most of the 50 ps that the lock rows allow. Raising the main pump current (with a Kvco nearer the planned 100 MHz/V) or cancelling the switch charge is the next step for the pump.

The proportional node stays within 265 mV of VCM for a 0.6 ns start at every corner, inside the pumps' compliance of VCM +- 0.49 V at ss_hot (pump bench), so the transistor response is not clipped (design review DR-4).

## Design failures

- The first preset of vctrl came from the oscillator deck after 9 ns. The top then locked 0.12 V higher, and the late start overshot to 240 ps. The varactor gates are AC coupled with a time constant of about 25 ns, and the tank had started 30 mV away from its running common mode, so the frequency drifted for about 100 ns. The preset now comes from the top itself, and every run starts the tank at the common mode measured in the oscillator deck.
- The first free-running runs lost the C2 preset. Hold is high at the operating point to reset the detector, and with only the op-amp output given an `.ic`, the hold switch had equalised both plates of C2. Both plates now get an `.ic`.
- A 5 ps step with about 550 transistors took about 3 s of CPU per ns on the loaded machine, so a 1 us run would have taken close to an hour. We moved to a 10 ps step (25 points per 4 GHz cycle). Trapezoidal integration then reads the tank about 0.4% slow, which moves the lock point in vctrl but not the loop's behaviour, and every step of the bench uses the same step.
- Kvco came out at 155 MHz/V at tt against the 100 MHz/V of the plan, which would put the loop bandwidth near 3 MHz at trim code 4. The bench trims the pumps from its own Kvco, as the logic will, and picks code 0 (16 uA) at tt.
- The first lock runs of 0.6 us ended before the slow tail of the integrator had settled, with the error still at 68 ps (early start) and 142 ps (late start). At 1.2 us both starts settle, but toward a static phase error of about -36 ps at tt and -40 ps at ss_hot, and the early start at ss_hot ended at 49.0 ps over its last 32 cycles, too close to the 50 ps row. The run is now 1.5 us long. The static error is the open item (see below).
