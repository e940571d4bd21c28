cp block bench
* One slice holds its source on and another its sink, so dump sees no net
* current. Four idle slices with both halves on the output make up the six
* slices that cp_bias drives in the loop.

vsupply vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ibias vdd ibias 20u
vpd pd 0 0

* BIAS, CODE 4
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xbias ibias trim2 trim1 trim0 vcm vbp vbpc vbn vbnc dump pd vdd 0 cp_bias

* SLICES UNDER TEST
vhigh high 0 {vdd}
xsource high 0 0 high out_source dump vbp vbpc vbn vbnc vdd 0 cp
vsource out_source vcm 0
xsink 0 high high 0 out_sink dump vbp vbpc vbn vbnc vdd 0 cp
vsink out_sink vcm 0

* IDLE SLICES
xidle1 high 0 high 0 out_idle dump vbp vbpc vbn vbnc vdd 0 cp
xidle2 high 0 high 0 out_idle dump vbp vbpc vbn vbnc vdd 0 cp
xidle3 high 0 high 0 out_idle dump vbp vbpc vbn vbnc vdd 0 cp
xidle4 high 0 high 0 out_idle dump vbp vbpc vbn vbnc vdd 0 cp
vidle out_idle vcm 0

.control
op
let up_at_vcm = i(vsource)
let dn_at_vcm = -i(vsink)
let up_ua = 1e6 * up_at_vcm
let dn_ua = 1e6 * dn_at_vcm
let mismatch_pct = 100 * (up_at_vcm - dn_at_vcm) / (0.5 * (up_at_vcm + dn_at_vcm))
let mismatch_abs_pct = abs(mismatch_pct)
echo "up_ua = $&up_ua"
echo "dn_ua = $&dn_ua"
echo "mismatch_pct = $&mismatch_abs_pct"
set up_reference = $&up_at_vcm
set dn_reference = $&dn_at_vcm

* COMPLIANCE OVER VCM +- 0.35 V
dc vsource -0.35 0.35 0.01
let up_spread = 100 * vecmax(abs(i(vsource) / $up_reference - 1))
echo "up_spread_pct = $&up_spread"
dc vsink -0.35 0.35 0.01
let dn_spread = 100 * vecmax(abs(-i(vsink) / $dn_reference - 1))
echo "dn_spread_pct = $&dn_spread"
.endc
.end
