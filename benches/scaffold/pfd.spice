.subckt pfd ref fb hold up upb dn dnb lockwin vdd vss

* INPUT BRIDGES
bref refn vss v = v(ref,vss)/v(vdd,vss)
bfb fbn vss v = v(fb,vss)/v(vdd,vss)
bhold holdn vss v = v(hold,vss)/v(vdd,vss)
ain [refn fbn holdn] [dref dfb dhold] pfd_adc

* FLIP-FLOPS AND RESET
ahigh dhigh pfd_pullup
alow dlow pfd_pulldown
aup dhigh dref null dreset dup null pfd_dff
adn dhigh dfb null dreset ddn null pfd_dff
aboth [dup ddn] dboth pfd_and_reset
areset [dboth dhold] dreset pfd_or

* LOCK WINDOW
* A pulse counts as wide when it outlasts a delayed copy of itself, the delay
* being the reset pulse plus 400 ps of phase error. The flag is captured and
* cleared on the falling reference edge, so lockwin changes half a reference
* period away from the rising edge that the logic samples on.
aupslow dup dupslow pfd_window
adnslow ddn ddnslow pfd_window
aupwide [dup dupslow] dupwide pfd_and
adnwide [ddn ddnslow] ddnwide pfd_and
awide [dupwide ddnwide] dwide pfd_or
areffall dref dreffall pfd_inv
aflag dlow dreffall dwide null dflag null pfd_dff
alast dflag dreffall null null dlast null pfd_dff
aprevious dlast dreffall null null dprevious null pfd_dff
alock [dlast dprevious] dlock pfd_or

* OUTPUT BRIDGES
aout [dup ddn dlock] [aup adn alock] pfd_dac
bup up vss v = v(vdd,vss)*v(aup)
bupb upb vss v = v(vdd,vss)*(1-v(aup))
bdn dn vss v = v(vdd,vss)*v(adn)
bdnb dnb vss v = v(vdd,vss)*(1-v(adn))
block lockwin vss v = v(vdd,vss)*v(alock)

.model pfd_adc adc_bridge (in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model pfd_dac dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
.model pfd_pullup d_pullup (load=0)
.model pfd_pulldown d_pulldown (load=0)
.model pfd_dff d_dff (clk_delay=20p set_delay=20p reset_delay=10p rise_delay=1p fall_delay=1p)
.model pfd_and d_and (rise_delay=10p fall_delay=10p)
.model pfd_and_reset d_and (rise_delay=220p fall_delay=10p) $ reset delay about 250 ps in all
.model pfd_or d_or (rise_delay=10p fall_delay=10p)
.model pfd_inv d_inverter (rise_delay=10p fall_delay=10p)
.model pfd_window d_buffer (rise_delay=650p fall_delay=10p)
.ends pfd
