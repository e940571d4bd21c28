.subckt loop_filter main aux vcm hold vctrl ibias pd vdd vss
xamp aux main out ibias pd vdd vss opamp
c2 out main 2.85p
r1 aux vcm 33.5k
c1 aux vss 0.30p
r4 out vctrl 5k
c4 vctrl vss 1p
shold out main hold vss filter_hold
.model filter_hold sw (vt=0.9 vh=0.1 ron=1k roff=1e12)
.ends loop_filter
