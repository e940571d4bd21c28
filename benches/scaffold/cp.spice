.subckt cp up upb dn dnb out dump vbp vbpc vbn vbnc vdd vss

* SWITCH STATE AND COMPLIANCE
bsource su vss v = min(max(0.5+(v(up,vss)-v(upb,vss))/(2*v(vdd,vss)),0),1)
bsink sd vss v = min(max(0.5+(v(dn,vss)-v(dnb,vss))/(2*v(vdd,vss)),0),1)
bheadroom hu vss v = min(max((v(vdd,vss)-v(out,vss))/0.25,0),1)
bfootroom hd vss v = min(max(v(out,vss)/0.25,0),1)

* CURRENTS
* The bias voltages carry the current as 48 uA per volt (vbn above vss, vbp
* below vdd), which only the behavioural cp_bias produces.
bout out vss i = 48u*(v(vbn,vss)*v(sd)*v(hd) - v(vdd,vbp)*v(su)*v(hu))
bdump dump vss i = 48u*(v(vbn,vss)*(1-v(sd)) - v(vdd,vbp)*(1-v(su)))
cout out vss 20f
.ends cp
