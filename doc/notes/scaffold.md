# Behavioural scaffold loop

The scaffold closes the Swavelo loop on behavioural stand-ins before the transistor blocks are ready. Every file in benches/scaffold/ holds one subcircuit with exactly the name and ports of its transistor counterpart, so a deck can take each block from blocks/ or from the scaffold. The stand-ins use B-sources, XSPICE digital models and switches, which are allowed here and never in blocks/.

## Stand-ins

| Block | Model |
|---|---|
| refbuf | tanh shaper, out held low by pd, ref_clk free running, 500 ohm and 40 fF at each output |
| pfd | XSPICE flip-flops with a 250 ps reset path, hold in the reset, lockwin from a delayed copy of UP and DN |
| cp | switched currents with 0.25 V of soft compliance at each rail, unused current steered to dump |
| cp_bias | trim 0.70 x 1.104^code on the 20 uA input, bias voltages carrying the current, dump held at vcm |
| opamp | one transconductance stage, gain 3000, 0.4 mA slew limit, soft rails 0.3 V inside the supplies |
| loop_filter | the architecture topology with ideal R1, C1, C2, R4, C4 and a switch across C2 |
| oscillator | excess phase integrator, band step 1%, band 8 at 4.000 GHz at vctrl = 0.9 V, 100 MHz/V with a tanh reach of 60 MHz, 0.5 V sine on each side |
| divider | XSPICE toggle chain, SCL stage free running, TSPC stages set high by rst, tap32 first rising 32 input cycles after release |
| outbuf | static 4:1 mux on shaped inputs, en and pd gate the output, 50 ohm driver |
| bias | 20 uA ideal sources into each ibias pin, vcm = vdd/2 through 10 ohm |

Some limits of the stand-ins should be kept in mind:

- The behavioural cp_bias encodes the pump current as 48 uA per volt on vbn (and below vdd on vbp). These are not real gate voltages, so cp and cp_bias must be swapped together.
- The oscillator stand-in replaces coil, vco_core, varactor and cap_bank at once, and the divider stand-in replaces scl_div2 and the five tspc_div2 stages. They are swapped as whole units.
- The XSPICE bridges sample at the simulator's time points, so every PFD and divider edge carries up to one time step (5 ps at most) of quantization. This sets the residual error of about 1 ps seen in lock.
- The mux select is static, so the glitch-free switching of the real outbuf is not modelled.

## Loop script

benches/scaffold/loop.py builds the deck from the transistor top (blocks/swavelo_analog.spice), which only connects blocks, and takes every unit named in `--transistor` from blocks/, the rest from the scaffold. The units are refbuf, pfd, cp, cp_bias, opamp, loop_filter, oscillator, divider, outbuf and bias. A transistor oscillator brings in its parent and its four leaves, and a transistor divider its parent with scl_div2 and tspc_div2.

The deck holds the divider with div_rst for the first 10 ns while the oscillator starts, with band 8, trim code 4, select 0 and out_en high. hold is high for the first 100 ps and low from 150 ps, so that the detector starts cleared whatever state the operating point gives its dynamic nodes. The pulse barely touches the preset charge on C2. The integrator is preset by .ic on main and aux (vdd/2), on the op-amp output inside loop_filter (its name is read from the loop_filter file in use) and on vctrl (`--vctrl`, default 0.9 V).

Two units need more than the preset when they are transistors:

- divider: the SCL latches start from `.ic` on xtop.xdiv.xscl (mp and sn at vdd, mn and sp at vdd - 0.5 V). Without it they can sit at their metastable point.
- oscillator: both tank nodes start at 0.75 × vdd/2, and a 1 mA current pulse of 100 ps between them at 10 ps starts the tank. At tt the transistor oscillator locks in band 9, so these runs take `--band 9 --vctrl 0.936 --trim 0`. Its Kvco there is about 155 MHz/V, and trim code 0 (16 uA of main pump) brings the pump current times Kvco back to nominal.

The deck uses KLU. `--solver sparse` selects the default solver for a deck on which KLU stops with a time step too small (see below).

The first reference edge must land 0.6 ns before (`--start early`) or after (`--start late`) the first feedback edge at the PFD inputs. A short probe run finds the first tap32 edge and the refbuf delay, with its own reference edge 12 ns after release, well clear of the first tap32 edge. The main run then places ref_in (125 MHz, 50 ohm, 50 ps edges) from these two times. Both can be given with `--fb-first-ns` and `--refbuf-delay-ps` to skip the probe.

Phase errors are taken at the PFD inputs (the refbuf output and tap32, both at vdd/2) with the measure package. The script prints these figures:

| Figure | Meaning |
|---|---|
| start_phase_error_ps | magnitude of the first error |
| phase_error_ps | largest magnitude over the last 32 reference cycles |
| settle_us | time from the first comparison to the last error outside 50 ps |

The signed start, the last error, vctrl at the end and the ngspice CPU time go to stderr. vctrl at the end is the mean over the last reference cycle, because a transistor tank puts its second harmonic on vctrl through the varactors. The script prints every figure it can measure and then exits non-zero when a run fails or a figure cannot be measured, for example when the last error is still outside 50 ps.

## Results

We ran the all-behavioural loop at tt with the corner header /work/hdr/tt.spice, 3 us of transient and a 5 ps maximum step:

```
python3 benches/scaffold/loop.py --start early
python3 benches/scaffold/loop.py --start late
```

| Start | Signed start error (ps) | phase_error_ps | settle_us | vctrl at the end (V) | ngspice CPU (s) |
|---|---|---|---|---|---|
| early | +599.2 | 0.86 | 0.464 | 0.9000 | 312.8 + 2.9 probe |
| late | -600.1 | 0.71 | 0.456 | 0.9000 | 327.4 + 3.2 probe |

Both starts lock. The error crosses zero after about 0.15 us and overshoots to about 71 ps of the other sign at 0.28 us, then decays with the zero at 0.33 MHz. The two starts mirror each other within 2 ps, which shows that the sign chain and the pump match of the stand-ins are right.

Three more runs, all started early, check the preset, the supply and the first swap:

| Run | phase_error_ps | settle_us | vctrl at the end (V) | ngspice CPU (s) |
|---|---|---|---|---|
| `--band 9 --vctrl 0.4172 --us 1.5` (tt header) | 12.07 | 0.736 | 0.4163 | 149.0 |
| `--header /work/hdr/ss_hot.spice` (3 us) | 0.81 | 0.464 | 0.9000 | 303.3 |
| `--transistor loop_filter --us 1.5` (tt header) | 8.32 | 0.464 | 0.8993 | 165.2 |

With band 9 the lock point sits at 0.42 V, where the tanh reach leaves about 56 MHz/V. The preset held the first feedback edge at the same time as in band 8, and the loop settled, more slowly because of the lower gain. Its 12 ps is the tail of a 1.5 us run, not a static error. The ss_hot header changes only the supply for the stand-ins, so that run checks the vdd scaling and says nothing about the transistor corners. The last run takes blocks/loop_filter.spice (kit passives and hold switch) around the behavioural op-amp. It locks with the same settling time, and its 8 ps is again the tail of a 1.5 us run.

## Design failures

- The first lockwin stand-in compared the full UP or DN width with 400 ps. Because every pulse already carries the 250 ps reset pulse, a steady 300 ps error raised lockwin. The delayed copy is now 650 ps, so lockwin rises at 400 ps of phase error.
- The first 3 us runs stopped in the wrdata reader. ngspice prints time with nine significant digits, and two time points less than 1 fs apart came out equal. The reader now merges repeated time points and refuses only time that goes backwards.
