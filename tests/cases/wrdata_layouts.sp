wrdata layout cases for the measure tests
va a 0 sin(0.9 0.9 1g)
vb b 0 pulse(0 1.8 0.1n 20p 20p 0.3n 1n)
.tran 20p 5n
.control
run
wrdata default_plain.txt v(a) v(b)
set wr_vecnames
wrdata default_names.txt v(a) v(b)
set wr_singlescale
wrdata single_names.txt v(a) v(b)
.endc
.end
