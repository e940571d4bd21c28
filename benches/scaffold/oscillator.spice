.subckt oscillator a b vctrl band3 band2 band1 band0 ibias pd vdd vss
.param fcenter=4.0e9 step=1.01 kvco=100e6 vmid=0.9 reach=0.6 swing=0.5
rdiode ibias vss 30k $ diode-like 0.6 V at 20 uA

* BAND AND TUNING
bcode code vss v = 8*u(v(band3,vss)-0.5*v(vdd,vss)) + 4*u(v(band2,vss)-0.5*v(vdd,vss))
+ + 2*u(v(band1,vss)-0.5*v(vdd,vss)) + u(v(band0,vss)-0.5*v(vdd,vss))
bfreq freq vss v = fcenter*pow(step, v(code,vss)-8) + kvco*reach*tanh((v(vctrl,vss)-vmid)/reach)

* PHASE
* Only the excess phase over fcenter is integrated, in cycles, which keeps the
* node small and the phase exact over long runs. The source is off in the
* operating point, so the node starts at zero without an .ic.
bphase vss excess i = (time > 0 ? 1p*(v(freq,vss)-fcenter) : 0)
cphase excess vss 1p
rphase excess vss 1e15

* TANK OUTPUTS
bon on vss v = 1-min(max(v(pd,vss)/v(vdd,vss),0),1)
ba ai vss v = 0.5*v(vdd,vss) + swing*v(on)*sin(2*pi*(fcenter*time + v(excess,vss)))
bb bi vss v = 0.5*v(vdd,vss) - swing*v(on)*sin(2*pi*(fcenter*time + v(excess,vss)))
ra ai a 20
rb bi b 20
.ends oscillator
