.subckt divider inp inn rst clk2g clk1g tap32 tap64 ibias pd vdd vss
rdiode ibias vss 30k $ diode-like 0.6 V at 20 uA

* DIV16 FROM THE PHASE
* The model comes from divider.va, which the deck loads with pre_osdi.
.model phase_divider_card phase_divider f0={phase_f0} count0={phase_count0} gain={phase_edge} window={phase_window}
+ before={phase_before} after={phase_after} fine={phase_fine} coarse={phase_coarse}
ndivider inp inn rst pd div16 vdd vss phase_divider_card

* TRANSISTOR STAGES
* divider_output is the transistor block, so the detector sees the transistor tap32 edge
* and the /64 stage loads div32 as in the top.
xout div16 rst tap32 tap64 vdd vss divider_output

* PRESCALER OUTPUTS
* Only the output buffer reads them, and its stand-in ignores them.
rclk2g clk2g vss 1k
rclk1g clk1g vss 1k
.ends divider
