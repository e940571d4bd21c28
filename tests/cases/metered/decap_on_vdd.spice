.subckt swavelo_analog in out vdd vss
xbuf in out vdd vss inverter
cdecap vdd vss 1p
.ends swavelo_analog
