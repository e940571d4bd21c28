Analog top supply current in power-down

.include blocks/swavelo_analog.spice
.include blocks/loop_filter.spice
.include blocks/oscillator.spice
.include blocks/divider.spice
.include blocks/divider_output.spice

* SUPPLIES
* Every control input has its own source, so vsupply carries the analog supply alone.
vsupply vdd 0 {vdd}
vpd pd 0 {vdd}

* STATIC INPUTS
* The codes are those the logic holds in power-down: hold high, the chain running,
* the output disabled, and a mid band and trim.
vref ref_in 0 0
vhold hold 0 {vdd}
vdivrst div_rst 0 0
vband3 band3 0 {vdd}
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vsel1 sel1 0 0
vsel0 sel0 0 0
vouten out_en 0 0

xtop ref_in hold div_rst pd band3 band2 band1 band0 trim2 trim1 trim0 sel1 sel0 out_en
+ clk_out ref_clk tap32 tap64 lockwin vdd 0 swavelo_analog
cload clk_out 0 100f

.control
op
let supply = -1e6 * i(vsupply)
echo "supply_ua = $&supply"

* RUNNING BIAS, FOR COMPARISON
alter vpd dc=0
op
let running = -1e6 * i(vsupply)
echo "supply_on_ua = $&running"
.endc
.end
