.subckt oscillator a b vctrl band3 band2 band1 band0 ibias pd vdd vss
rdiode ibias vss 30k $ diode-like 0.6 V at 20 uA
cvaractor vctrl vss {phase_cvar}

* EXCESS PHASE
* The tank is fitted at one band, so the band pins are only loads. Node a
* carries the phase gained over phase_f0 in tank cycles and b stays at vss.
* The source is off in the operating point, so the phase starts at zero.
bphase vss excess i = (time > 0 ? 1p*{phase_kvco}*(v(vctrl,vss)-{phase_vlock}) : 0)
cphase excess vss 1p
rphase excess vss 1e15
ea a vss excess vss 1
rb b vss 1
.ends oscillator
