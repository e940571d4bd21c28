# Modes

The macro has four modes, all set through the register port: normal operation, reference bypass, band override and power-down. Every write is taken on a rising edge of cfg_clk (reference / 2) with reg_we high, so the data must be held across one such edge. cfg_clk comes from ref_clk, which pd never stops, so the port works in every mode as long as the reference runs.

The CTRL bits are mode[1:0] (0 normal, 1 reference bypass, 2 band override), pd in bit 2, recal_on_loss in bit 3 and start in bit 4. start is self-clearing and restarts the sequence from the bias settle. The times in the tables below come from `make modes` at tt with a 125 MHz reference (run listed under Results).

## Register sequences

### Normal start-up

The registers reset to normal mode, so the sequencer starts by itself when rst_n rises and no write is needed.

| Step | Address | Data | Meaning | Wait for |
|---|---|---|---|---|
| 1 | | | rst_n rises with the reference running | |
| 2 | 1 (TAP) | 0x00 | output tap 4.0 GHz (0x01 2.0 GHz, 0x02 1.0 GHz), optional since 0x00 is the reset value | out_en high again 4 reference cycles after sel moves |
| 3 | 0 (CTRL) | 0x00 or 0x08 | normal mode, 0x08 also sets recal_on_loss, optional | |
| 4 | 4 (STATUS), read | | lock in bit 0, cal_done in bit 2, cal_fail in bit 3 | cal_done, then lock (the lock pin follows bit 0): 36.1 µs from reset, limit 45 µs |

STATUS reads 0x05 in lock. cal_fail (bit 3, and the cal_fail pin) means that no band reaches the reference, and the loop then stays in hold. A write of 0x10 (start) to CTRL repeats the calibration at any time. The band found by a search is held until the next search. It does not follow a change of die temperature across the whole -40 to 125 C range, and the loop loses lock when the die moves far from the temperature at which the search ran. Write start after a large temperature change, or set recal_on_loss, which searches again once lock has been lost for 512 reference cycles.

With recal_on_loss set, a loss of lock starts a new search only when lock has not returned within 512 reference cycles. The loop stays closed meanwhile, because it pulls back in from an ordinary phase hit within about 1 µs by itself (design review R4-11). A lost reference starts a search at once, whether recal_on_loss is set or not.

### Reference bypass

| Step | Address | Data | Meaning | Wait for |
|---|---|---|---|---|
| 1 | 0 (CTRL) | 0x01 | clk_out takes the reference, and the loop keeps running in lock | out_en falls, sel moves to 3, out_en rises 4 reference cycles later |
| 2 | 0 (CTRL) | 0x00 | back to the tap in TAP | the same gating (out_en high 70 ns after the write request), lock stays high throughout |

The write must keep the recal_on_loss bit as wanted (0x09 and 0x08 with it set). Bypass does not restart the sequence.

### Band override

| Step | Address | Data | Meaning | Wait for |
|---|---|---|---|---|
| 1 | 2 (BAND_OVR) | band (0x09 in our run) | the band to use | |
| 2 | 3 (TRIM_OVR) | 0x08 + trim | optional, fixes the pump trim as well | |
| 3 | 0 (CTRL) | 0x12 | band override mode and start | lock, 10.3 µs after the write |
| 4 | 0 (CTRL) | 0x10 | back to normal mode with start, which runs the search | lock, 36.0 µs after the write |

There is no binary search in band override mode. The sequencer still settles the bias and counts the written band in one window of 1,024 reference cycles, so that the trim table sees its count error, and then releases the loop. The mode is taken only when a search starts, so a write of mode 2 without start leaves a locked loop in its band until the next start, a loss of lock with recal_on_loss that lasts 512 reference cycles, or a lost reference.

We use band 9 at tt. The search at 125 MHz ends between bands 8 and 9 in a near tie (counts of 509.2 and 514.3 against the target of 512 on the model's curves), and it picked band 8 from reset and band 9 after the override in the run below. Band 9 is therefore both a band the search picks and the neighbour of the other.

### Power-down

| Step | Address | Data | Meaning | Wait for |
|---|---|---|---|---|
| 1 | 0 (CTRL) | 0x04 | pd: bias, oscillator, divider, pumps and buffer off, sequencer in hold, divide chain in reset | lock low, 32 ns after pd |
| 2 | 0 (CTRL) | 0x00 | pd off, the sequence restarts from the bias settle | lock, 36.1 µs after pd falls |

With recal_on_loss set the data are 0x0C and 0x08. pd takes priority over every other transition of the sequencer, so the fall of lock in pd starts no search and raises no cal_fail (design review R4-10). Our power-down run sets recal_on_loss for that reason.

## Mode runs

model/modes.py (`make modes`) runs three cold starts of the behavioural macro with the logic in d_cosim, at tt from model/params/tt.json, with a 125 MHz reference and rst_n rising at 10 ns. The runs go three at a time, one ngspice thread each, and have no random input. Each run also writes address 4, which changes nothing but leaves reg_addr there, so reg_rdata shows STATUS.

| Run | Writes | Length |
|---|---|---|
| normal_bypass | 0x01 to CTRL at 38.5 µs, 0x00 at 39.5 µs | 40.5 µs |
| band_override | 0x09 to BAND_OVR and 0x12 to CTRL at 0.1 and 0.2 µs, 0x10 to CTRL at 16 µs | 54 µs |
| power_down | 0x08 to CTRL at 0.1 µs, 0x0C at 38.5 µs, 0x08 at 39.5 µs | 79.5 µs |

The script prints one line a check with PASS or FAIL and the measured value, and it exits non-zero on any failure or any run that cannot finish.

| Check | Passes when |
|---|---|
| normal_lock_from_reset | lock rises within 45 µs of rst_n |
| normal_calibration | no cal_fail, and the band is the one nearest the target on the model's curves or its neighbour within one count of a tie |
| normal_status_read | STATUS reads 0x05 before the bypass write |
| bypass_clk_out_is_reference | with sel 3 and out_en high, clk_out has as many rising edges as ref_in (within one), over 50 of them, with a mean period within 0.1% of the reference |
| bypass_back_to_normal | sel returns to 0 and out_en rises again, and no reference edge reaches clk_out after that |
| bypass_lock_after_return | lock is high before the bypass, never falls, and is high at the end |
| override_band_kept | after the write the band outputs show only the reset value 8 and then the written band |
| override_no_search | hold opens after the bias settle and one count window, not four |
| override_lock | lock rises in the written band before the return to normal |
| override_back_to_normal | after the normal write, lock within 45 µs in a band the search can pick |
| power_down_entered | pd follows the write, lock falls once, and hold is high in pd |
| power_down_no_search | with recal_on_loss set, cal_fail never rises and the band does not change from lock to the end of pd |
| power_down_oscillator_stopped | from 20 ns after pd rises to 1 ns before it falls, no tap32 or tap64 edge and less than 0.01 oscillator cycle |
| power_down_cfg_clk_runs | cfg_clk rises once every two reference periods (within one edge) in pd |
| power_down_left | pd falls after the write, lock returns within 45 µs, and STATUS reads 0x05 at the end |

In the model clk_out carries only the reference (in bypass), and it stays low on the divided taps, because drawing 4 GHz needs about 25 time points a cycle. bypass_back_to_normal therefore shows that the bypass has ended, not that the 4.0 GHz tap reaches clk_out. The logic bench's tap change case draws the taps.

## Packaged model

model/package.py writes model/package/ from the parameter files: one library a corner with subckt swavelo_model and subckt swavelo_logic_cosim, and one example deck a reference at tt, from reset to lock. Its README says how to compile and use it, what each parameter means and what the model leaves out. `make model_example` compiles the Verilog-A and the logic as that README describes and runs the three decks with ngspice alone, without Python or benches/. tests/test_model_package.py regenerates the package and fails when it differs from the committed files.

Writing the decks showed that vss should be the ground node itself. With vss tied to ground by a 0 V source, the time step fell to about 0.1 ps from the first reference edge on, and 30 ns of the 125 MHz deck took over 20 s instead of 0.1 s. Short decks that moved one connection at a time put the cause in the filter model (model/filter.va), and a 1 mΩ resistor from vss to ground ran the same 30 ns in 0.1 s. A whole 125 MHz cold start with that resistor (run build/vss_tie, 29.3 s user and 11.2 s system CPU) locked at 36.088 µs, as the deck with vss on ground does. We have not found the mechanism inside the filter model.

## Results

Both targets were run on 2026-12-21 at tt, on an Intel Xeon Processor at 2.00 GHz (as /proc/cpuinfo names it), with other jobs on the machine. All figures come from the behavioural model.

`make modes` (run folder build/modes/tt, 21:42 to 21:43 UTC, 76 s of wall time, with the sequencer holding div_rst high in power-down) printed:

```
runs in build/modes/tt at tt, reference 125.0 MHz
PASS normal_lock_from_reset: 36.088 us (limit 45.000 us)
PASS normal_calibration: band 8 (search rule [8, 9]), trim 6, cal_fail raised False
PASS normal_status_read: STATUS 0x05 before the bypass write
PASS bypass_clk_out_is_reference: 117 clk_out rising edges against 117 on ref_in in 0.942 us, mean period 8.0000 ns against 8.0000 ns, 9.7 ps after ref_in
PASS bypass_back_to_normal: sel 0, out_en high again at 39.570 us, 0 reference edges on clk_out after it
PASS bypass_lock_after_return: lock high from 36.098 us to the end at 40.500 us, 0 falls through the bypass
PASS override_band_kept: bands after the write: 8 from 0.200 us, 9 from 1.266 us (8 is the reset value)
PASS override_no_search: hold opens 9.746 us after the write, 1.03 count windows (the override band is counted once for the trim, a search counts four)
PASS override_lock: lock 10.330 us after the write in band 9, trim 4
PASS override_back_to_normal: lock 35.970 us after the normal write in band 9 (search rule [8, 9])
PASS power_down_entered: pd high 14.0 ns after the write request, lock low 32.0 ns after pd
PASS power_down_no_search: with recal_on_loss set, cal_fail raised 0 times, band 8 held from lock to the end of pd
PASS power_down_oscillator_stopped: div_rst high 24.2 ns after pd, then 0 tap32 and tap64 edges and -1.58e-37 oscillator cycles in 0.947 us, tap64 at its reset level
PASS power_down_cfg_clk_runs: 61 cfg_clk rising edges in pd against 62.0 expected
PASS power_down_left: pd low 6.0 ns after the write request, lock again 36.064 us after pd, STATUS 0x05 at the end
cpu_s normal_bypass = 38.3
cpu_s band_override = 53.4
cpu_s power_down = 74.2
cpu_s total = 168.1 (ngspice, Icarus, OpenVAF and Python) on Intel(R) Xeon(R) Processor @ 2.00GHz
wall_s = 76.4
checks failed = 0
```

The write request times are the times given to the deck, and each write is placed at the next falling reference edge, so the delays from them include up to one reference period.

We ran the script again on 2026-12-22 after the sequencer began to wait 512 reference cycles for lock to return (run folder build/modes/tt, two runs at a time rather than three, 176.2 s of CPU and 126 s of wall time). All 15 checks passed with the same values as above, as expected, since none of the runs loses lock outside pd.

Two earlier versions of the script differed from this one. In the first, override_back_to_normal asked for the band that the normal start-up had found and failed: the search after the override picked band 9, the start-up band 8, and both are within one count of the tie, so the check now accepts either. In the second, the power-down window ran to pd's fall and counted 0.016 oscillator cycles, all of them while pd fell at its end. Since the sequencer holds div_rst high in power-down (Macro note, section Power-down current), the window starts 20 ns after div_rst rises, because the reset takes the count to zero and raises tap64 to its reset level once.

`make model_example` (run folder build/model_example, 21:19 to 21:21 UTC) printed, after the commands it echoes:

```
lock from reset at 121.9 MHz = 36.949 us
lock from reset at 125.0 MHz = 36.088 us
lock from reset at 128.1 MHz = 35.168 us
cpu of the runs (user, system) = 1m54.795s 0m34.090s
```

The three runs took 149 s of CPU together, and the target 89 s of wall time. An earlier run of the same decks at 21:13, with fewer other jobs on the machine, gave the same lock times in 108 s of CPU and 38 s of wall time, so these CPU figures move by about 40% with the load. The lock times agree with those of the logic bench's cold starts (Logic note, section Results) within 0.08 µs, and the 125 MHz deck locks at the same time as the normal run of `make modes`, as it should with the same parameters and reference.

## Not covered

- The modes were run at tt only. The other corners' libraries are generated and tested for drift, but `make modes` and `make model_example` do not run them.
- The supply current in power-down needs the transistor top, since the model draws no supply current. It has not been measured.
- The 4.0, 2.0 and 1.0 GHz clk_out after a return from bypass is not drawn in these runs (see above).
