# Bias

The bias block makes VCM and the five 20 uA reference currents of the macro. A res_high_po divider of four equal units (4 x 45 kohm at tt) sets the tap at vdd/2, and a 1 pF MIM capacitor filters it. Two amplifiers work from that tap:

- The reference amplifier forces the tap voltage across a fifth unit (45 kohm) through an lvt pfet of 8 / 2 um. Every output is a copy of that pfet, so each output sources VCM / R from vdd. The pump current therefore scales as 1 / R, and the pump current times R1 stays fixed over the resistor corner because R1 has the same width.
- The VCM buffer is a symmetrical amplifier with an lvt pfet input pair (80 / 1 um, 40 uA tail) whose nfet diode loads are mirrored eight times to the output, sinking on one side and sourcing through a pfet mirror on the other. Its output impedance is about 1 / (8 gm), near 0.5 kohm, which matters because R1 returns through it. Six nfet gate capacitors of 160 / 4 um (about 27 pF in all) hold vcm during pump pulses.

The reference loop is compensated at the pfet gate by a 1.8 pF MIM capacitor to vdd, which also holds the gate to vdd at high frequency. The reference amplifier runs at about 2 uA so that its loop crosses over well below the pole of the 45 kohm resistor. Both amplifiers have lvt input pairs, because at 0.86 V a standard nfet pair leaves no headroom for its tail.

## Start-up and power-down

The only degenerate state is the one with no current in the pfet mirror. A weak pfet (0.42 / 8 um) then pulls the start-up node high, and an nfet pulls the mirror gate down until the copied current reaches the amplifier tail diode, which pulls the start-up node back low. In power-down the weak pfet is off and the start-up node is held low, the mirror gate is pulled to vdd, the amplifier tail diode and vcm are pulled to vss, and the divider is opened at its foot.

| Port | Direction | Function |
|---|---|---|
| ib_cp, ib_opamp, ib_vco, ib_div, ib_out | output | VCM / R sourced from vdd into the receiving block's nfet diode |
| vcm | output | vdd / 2, buffered, pulled to vss in power-down |
| pd | input | 1 turns every current off |

## Bench

benches/blocks/bias.sp runs three copies of the schematic. The first has its outputs on ideal 0.6 V loads and takes a 120 uA pulse of 1 ns out of vcm at 200 ns, the same into vcm at 600 ns, and the same into a copy of R1 and C1 at 1 us. The second starts from a 100 ns supply ramp with nfet diode loads, and start-up is the time after the ramp until ib_cp reaches 95% of its settled value. The third is held in power-down. The output impedance of vcm is read at 2 MHz, and the compliance is the change of ib_cp between 0.5 and 0.9 V at the output.

Results of the schematic, bias_bench:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| vcm_v | 0.8997 | 0.8540 | 0.9457 |
| vcm_error_mv | 0.30 | 1.04 | 0.70 |
| ib_*_ua (each of five) | 20.04 | 15.91 | 25.15 |
| compliance_pct, 0.5 to 0.9 V | 1.27 | 1.39 | 1.22 |
| vcm_zout_ohm at 2 MHz | 531 | 726 | 378 |
| vcm_step_mv, 120 uA for 1 ns | 4.32 | 4.45 | 4.22 |
| vcm_r1_step_mv, same through R1 and C1 | 2.30 | 2.33 | 2.27 |
| startup_ns | 237 | 584 | 86 |
| current_ua, without the outputs | 254 | 206 | 317 |
| pd_current_ua | 0.001 | 0.039 | 0.0001 |

We also ran the deck outside signoff at the two crossings of the corners. With ss devices at 1.71 V and -40 C the outputs were 17.4 uA, vcm_zout_ohm 623 and start-up 186 ns. With ff devices at 1.71 V and 125 C they were 20.7 uA, 618 ohm and 425 ns, and the power-down current rose to 0.82 uA of leakage.

The outputs follow VCM / R by design, so they are 20% low at ss_hot and 26% high at ff_cold, where res_high_po is high and hot or low and cold. Blocks that need an absolute current (the oscillator tail, the divider and the output buffer) must be sized for that spread. The total is about 0.35 mA at tt with the outputs, 0.64 mW.

## Design failures

- **res_high_po sheet resistance.** The PDK's res_high_po is about 330 ohm per square at w = 1 um. The unit resistor is 138 um long, found by simulation.
- **Start-up pull-up model check.** A pfet of 0.42 / 20 um for the start-up pull-up failed the BSIM parameter check at ss (negative Pclm). It is now 0.42 / 8 um.
- **VCM buffer output impedance.** The first VCM buffer was a five-transistor amplifier with a 40 uA tail. Its output impedance of about 1.7 kohm at the loop frequencies added 5% to R1 through the auxiliary return current, which the loop filter bench showed. The symmetrical buffer with an eight-times output mirror brought it to about 0.5 kohm for 40 uA more.
- **timestep too small at the last point.** With 20 ps steps ngspice stopped on "timestep too small" at the last point of the transient at some corners. The bench runs the transient at 10 ps with method=trap set in the deck.

## Open items

- vcm_step_mv is 4.2 to 4.5 mV, set by the 27 pF of gate capacitance. In lock the net auxiliary charge per cycle is only the pump mismatch, so the disturbance there is much smaller. Halving the step would need about 55 pF.
- Mismatch of the divider, the reference amplifier and the output mirrors has not been run.
