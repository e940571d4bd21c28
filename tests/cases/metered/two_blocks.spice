.subckt swavelo_analog in out vdd vss
* FIRST
xfirst in mid vdd vss inverter
* SECOND
xsecond mid out vdd vss inverter $ drives out
cwire mid vss 5f
.ends swavelo_analog
