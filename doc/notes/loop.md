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

LOOP_RESULTS

## Design failures

- The first preset of vctrl came from the oscillator deck after 9 ns. The top then locked 0.12 V higher, and the late start overshot to 240 ps. The varactor gates are AC coupled with a time constant of about 25 ns, and the tank had started 30 mV away from its running common mode, so the frequency drifted for about 100 ns. The preset now comes from the top itself, and every run starts the tank at the common mode measured in the oscillator deck.
- The first free-running runs lost the C2 preset. Hold is high at the operating point to reset the detector, and with only the op-amp output given an `.ic`, the hold switch had equalised both plates of C2. Both plates now get an `.ic`.
- A 5 ps step with about 550 transistors took about 3 s of CPU per ns on the loaded machine, so a 1 us run would have taken close to an hour. We moved to a 10 ps step (25 points per 4 GHz cycle). Trapezoidal integration then reads the tank about 0.4% slow, which moves the lock point in vctrl but not the loop's behaviour, and every step of the bench uses the same step.
- Kvco came out at 155 MHz/V at tt against the 100 MHz/V of the plan, which would put the loop bandwidth near 3 MHz at trim code 4. The bench trims the pumps from its own Kvco, as the logic will, and picks code 0 (16 uA) at tt.
- The first lock runs of 0.6 us ended before the slow tail of the integrator had settled, with the error still at 68 ps (early start) and 142 ps (late start). The run is now 1.2 us long.
