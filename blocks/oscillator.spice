.subckt oscillator a b vctrl band3 band2 band1 band0 ibias pd vdd vss

xcoil a b ct vss coil
xcore a b ibias pd vdd vss vco_core
xvaractor a b vctrl pd vdd vss varactor
xbank a b band3 band2 band1 band0 vdd vss cap_bank

* WIRE LOADS
cwa a vss 10f $ wire load estimate, tank bus from the core to the bank and the loads
cwb b vss 10f $ wire load estimate, tank bus from the core to the bank and the loads
.ends oscillator
