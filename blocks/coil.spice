.subckt coil a b ct vss

* WINDING
la a na {0.6n*coil_l_scale}
ra na ct 1.44
lb ct nb {0.6n*coil_l_scale}
rb nb b 1.44

* SUBSTRATE
csa a sa 45f
rsa sa vss 150
csb b sb 45f
rsb sb vss 150
.ends coil
