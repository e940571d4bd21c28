cp_bias block bench
* The eight trim codes set the current of two slices held at vcm, one sourcing
* and one sinking, so dump sees no net current. Four idle slices load the
* bias as the loop does. The last runs check power-down and the replica at
* the ends of the output range.

.param bit2=1 bit1=0 bit0=0 power_down=0
vsupply vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ibias vdd ibias 20u
vpd pd 0 {power_down*vdd}

* DEVICE UNDER TEST
vtrim2 trim2 0 {bit2*vdd}
vtrim1 trim1 0 {bit1*vdd}
vtrim0 trim0 0 {bit0*vdd}
xbias ibias trim2 trim1 trim0 vcm vbp vbpc vbn vbnc dump pd vdd 0 cp_bias

* SLICES
vhigh high 0 {vdd}
xsource high 0 0 high out_source dump vbp vbpc vbn vbnc vdd 0 cp
vsource out_source vcm 0
xsink 0 high high 0 out_sink dump vbp vbpc vbn vbnc vdd 0 cp
vsink out_sink vcm 0
xidle1 high 0 high 0 out_idle dump vbp vbpc vbn vbnc vdd 0 cp
xidle2 high 0 high 0 out_idle dump vbp vbpc vbn vbnc vdd 0 cp
xidle3 high 0 high 0 out_idle dump vbp vbpc vbn vbnc vdd 0 cp
xidle4 high 0 high 0 out_idle dump vbp vbpc vbn vbnc vdd 0 cp
vidle out_idle vcm 0

.control

* NOMINAL CODE
op
let up = i(vsource)
let dn = -i(vsink)
let replica_mismatch = abs(100 * (up - dn) / (0.5 * (up + dn)))
let replica_offset = 1e3 * abs(v(xbias.rep) - v(vcm))
let dump_offset = 1e3 * abs(v(dump) - v(vcm))
let idle_ua = 1e6 * abs(i(vidle))
let supply_ua = -1e6 * i(vsupply)
echo "replica_mismatch_pct = $&replica_mismatch"
echo "replica_offset_mv = $&replica_offset"
echo "dump_offset_mv = $&dump_offset"
echo "idle_slices_ua = $&idle_ua"
echo "supply_ua = $&supply_ua"

* TRIM CODES
alterparam bit2=0
alterparam bit1=0
alterparam bit0=0
reset
op
let code_ua = 0.5e6 * (i(vsource) - i(vsink))
echo "code0_ua = $&code_ua"

alterparam bit2=0
alterparam bit1=0
alterparam bit0=1
reset
op
let code_ua = 0.5e6 * (i(vsource) - i(vsink))
echo "code1_ua = $&code_ua"

alterparam bit2=0
alterparam bit1=1
alterparam bit0=0
reset
op
let code_ua = 0.5e6 * (i(vsource) - i(vsink))
echo "code2_ua = $&code_ua"

alterparam bit2=0
alterparam bit1=1
alterparam bit0=1
reset
op
let code_ua = 0.5e6 * (i(vsource) - i(vsink))
echo "code3_ua = $&code_ua"

alterparam bit2=1
alterparam bit1=0
alterparam bit0=0
reset
op
let code_ua = 0.5e6 * (i(vsource) - i(vsink))
echo "code4_ua = $&code_ua"

alterparam bit2=1
alterparam bit1=0
alterparam bit0=1
reset
op
let code_ua = 0.5e6 * (i(vsource) - i(vsink))
echo "code5_ua = $&code_ua"

alterparam bit2=1
alterparam bit1=1
alterparam bit0=0
reset
op
let code_ua = 0.5e6 * (i(vsource) - i(vsink))
echo "code6_ua = $&code_ua"

alterparam bit2=1
alterparam bit1=1
alterparam bit0=1
reset
op
let code_ua = 0.5e6 * (i(vsource) - i(vsink))
echo "code7_ua = $&code_ua"

* POWER DOWN
* The 20 uA of ibias still flows in power-down, into the shorted input diode, and is taken off.
alterparam bit2=1
alterparam bit1=0
alterparam bit0=0
alterparam power_down=1
reset
op
let off_ua = -1e6 * i(vsupply) - 20
let off_slice_ua = 1e6 * (abs(i(vsource)) + abs(i(vsink)))
echo "pd_supply_ua = $&off_ua"
echo "pd_slice_ua = $&off_slice_ua"
.endc
.end
