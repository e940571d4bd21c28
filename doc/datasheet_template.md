# Swavelo 4.0 GHz clock synthesizer

{{generated}}

Swavelo is an integer-N clock synthesizer macro on SKY130 at 1.8 V. It multiplies a 121.9 to 128.1 MHz reference by 32 and gives a 3.90 to 4.10 GHz sampling clock for a high-speed data converter, or that clock divided by 2 or 4. The loop calibrates itself after reset: a binary band search picks one of 16 oscillator bands and a pump-current trim holds the loop bandwidth near 2 MHz in every band. A register port sets the output tap, the modes and power-down.

- Output: 4.0, 2.0 or 1.0 GHz into 100 fF, or the reference in bypass
- Reference: 121.9 to 128.1 MHz, CMOS levels
- Lock from reset, band search included: {{lock_time}}
- Integrated jitter, 10 kHz to 40 MHz: {{jitter}}
- Reference spur: {{spur}}
- Power at tt: {{power_total}}
- Loop filter capacitance: {{area_ratio}} of a passive filter of equal bandwidth and resistor noise

## Block diagram

```
ref_in -> refbuf -> PFD --up/dn--> cp x1 (main) --> integrator (C2) ------+
            |        ^   \-------> cp x5 (aux) ---> R1 || C1 -------------+-> op-amp adder -> R4 C4 -> vctrl
            |        |                                                                                 |
            |        +-- tap32 <- TSPC x4 <- SCL /2 <- oscillator (coil, varactor, bank[3:0]) <--------+
            |              |       1.0 GHz   2.0 GHz          4.0 GHz
            |              +-> TSPC = tap64 (band search)         \--> outbuf (CML, CML-to-CMOS, mux) -> clk_out
            +-> ref_clk -> logic (sequencer, band search, trim, lock detector, registers) -> cfg_clk
```

The loop filter is a dual-path active filter. The main pump (one slice) integrates on a MIM capacitor C2 around the op-amp, and the auxiliary pump (five slices, B = 5) drives R1 and C1. The op-amp adds the two paths, and R4 C4 filters its output onto the varactor. The stabilising zero therefore needs only a fraction of the capacitance of a passive filter (see Loop filter area).

## Ports

The top-level netlist is blocks/swavelo.spice (analog top and hardened logic). The hardened logic's gate netlist comes from `make flow`.

| Port | Direction | Width | Description |
|---|---|---|---|
| vdd, vss | supply | 1 | 1.8 V ± 5% |
| ref_in | input | 1 | reference, 121.9 to 128.1 MHz, CMOS levels |
| rst_n | input | 1 | asynchronous reset, active low |
| clk_out | output | 1 | 4.0, 2.0 or 1.0 GHz, or the reference in bypass, into 100 fF |
| cfg_clk | output | 1 | reference / 2, clocks the register port |
| reg_addr | input | 3 | register address |
| reg_wdata | input | 8 | register write data |
| reg_we | input | 1 | register write enable, sampled on the rising edge of cfg_clk |
| reg_rdata | output | 8 | register read data, one cfg_clk cycle after the address |
| lock | output | 1 | loop in lock |
| cal_fail | output | 1 | band search could not find a band that reaches the target |

## Registers

| Address | Register | Bits | Reset | Description |
|---|---|---|---|---|
| 0 | CTRL | [1:0] mode | 0 | 0 normal, 1 reference bypass, 2 band override |
| 0 | CTRL | [2] pd | 0 | power-down of every analog block |
| 0 | CTRL | [3] recal_on_loss | 0 | search again when lock is lost |
| 0 | CTRL | [4] start | 0 | restarts the start-up sequence (self-clearing) |
| 1 | TAP | [1:0] out_sel | 0 | 0 4.0 GHz, 1 2.0 GHz, 2 1.0 GHz |
| 2 | BAND_OVR | [3:0] band | 8 | band used in band override mode |
| 3 | TRIM_OVR | [2:0] trim, [3] trim_ovr_en | 4, 0 | pump trim override |
| 4 | STATUS | [0] lock, [1] lost, [2] cal_done, [3] cal_fail | 0 | read only, lost is sticky until the next start |
| 5 | BAND | [3:0] | 0 | band found, read only |
| 6, 7 | COUNT | [7:0], [9:8] | 0 | last tap64 count of the search, read only |

## Start-up sequence

After rst_n rises, the sequencer runs without any register write:

1. Bias settle, 128 reference cycles, with the loop in hold (detector reset, pumps to dump, C2 shorted).
2. Band search, four binary steps from the MSB. Each step counts tap64 over 1,024 reference cycles and sets the bit under test when the count is below 512. The band whose own count lies nearer 512 is chosen. cal_fail is raised when band 0 still reads fast or band 15 still reads slow by more than one band step.
3. Trim, from a table indexed by the chosen band's count error, so that the loop bandwidth stays near 2 MHz as Kvco changes across bands.
4. Release. div_rst falls on a rising edge of cfg_clk and hold on the next falling edge of cfg_clk, just after a rising reference edge. The analog top does not retime them (pending row review_r3_2_analog), so the detector misses that reference edge and its first comparison has the feedback early. This drives vctrl toward a rail before the loop pulls in. The model retimes both, so its pull-in after release is shorter than the chip's.
5. Lock. lock rises after 64 reference cycles with the detector's lock window low, and falls after 4 cycles with it high.

The worst lock time from reset, over the three corners and the references 121.9, 125 and 128.1 MHz (band 0 case included), is {{lock_time}}.

## Modes

Each mode is set by register writes, taken on a rising edge of cfg_clk with reg_we high. The times below come from the model at tt with a 125 MHz reference (`make modes`, modes note).

{{modes}}

## Electrical characteristics

Every row of the specification and of the project's own checks, with the worst figure over the three corners (tt, ss_hot, ff_cold), both settling starts and the mismatch samples, and the corner where it was found. {{run_sentence}} The source column says where each figure comes from. The SCL prescaler (scl_div2) is drawn, and every bench that holds it simulates its extracted layout (capacitance only). The other blocks are schematic with estimated wire loads. Jitter is an estimate from simulated device noise, because ngspice devices are silent in transient.

{{rows_table}}

lock_start and settling_transistors are figures of the loop bench's preset starts, not of the release that the logic makes (Start-up sequence, step 4). lock_start is the first error of the start with the feedback late by the largest release error that the model gives at the corner, and settling_transistors is the longer settling of that start and its mirror, with the feedback early by as much.

output_duty is the duty at clk_out on the 4.0 GHz tap. The 2.0 and 1.0 GHz taps come from the TSPC stages, whose outputs are not 50 %, and their duty at clk_out falls below 45 % at some corners.

{{pending_sentence}}

## Power

Power at tt from the ten-cycle transistor run of the loop bench in lock, averaged over its last 200 ns, with each block on its own supply source ({{power_run}}, schematic). The logic's power comes from the stock flow's power report at the typical corner ({{flow_run}}).

{{power_table}}

In power-down (CTRL.pd set) every analog block is off. The supply current below is a DC operating point of the transistor analog top with pd high and the inputs static ({{pd_run}}, schematic). The logic keeps running on the reference, because ref_clk is never stopped.

{{pd_table}}

## Oscillator

The oscillator is a complementary cross-coupled LC tank with a 4-bit MIM bank and nfet varactors. The tuning curves below have 13 points a band, 0.1 V apart, and the lower panel gives Kvco between neighbouring points ({{tuning_run}}, schematic).

![Tuning curves and Kvco](plots/tuning_curves.png)

Supply pushing of the oscillator at the 125 MHz lock point (band and control voltage of the lock point at tt, supply at 1.71, 1.80 and 1.89 V with the control voltage held): {{pushing}} ({{pushing_run}}, schematic). Within the loop bandwidth the loop removes it. Above the bandwidth the supply ripple passes to the output as frequency modulation: {{pushing_spur}}, so the macro needs a regulated supply.

## Spur and jitter margins

{{margin_table}}

Phase noise by source at tt, an estimate from the noise analyses of the pumps and op-amp and the oscillator's impulse sensitivity function ({{noise_run}}, from schematic block runs, drawn by doc/plots/plot_phase_noise.py):

![Phase noise by source](plots/phase_noise.png)

## Lock transient

Whole transistor top at tt with the extracted prescaler, locking from an early and a late reference 1.6 µs after release (`make lock` on 2026-12-21, schematic, drawn by doc/plots/plot_lock.py). The runs precede the varactor's power-down switch, which moves the tuning by 0.1 MHz (oscillator note). Both starts settle to within 2 ps of each other, and the whole-transistor static error agrees with the settling runs' within 1.5 ps (loop note):

![Lock transient](plots/lock_transient.png)

## Loop filter area

{{area_text}}

{{area_table}}

## Logic

{{flow_table}}

## Layout

The SCL prescaler and its bias are drawn in Magic (layout/scl_div2.tcl) and checked in their own configuration (DRC, LVS, extraction and the divider bench at three corners). {{layout_sentence}}

![SCL prescaler layout](plots/scl_div2_layout.png)

## Simulation model

The behavioural model for the integrator's own simulation is in model/package, with its README: Verilog-A oscillator and filter, the XSPICE detector, the logic in d_cosim, the parameters at each corner and an example deck from reset to lock at each reference. It leaves out device noise in transient and supply and substrate coupling.
