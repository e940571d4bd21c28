.subckt swavelo_analog ref_in hold div_rst pd band3 band2 band1 band0 trim2 trim1 trim0 sel1 sel0 out_en clk_out ref_clk tap32 tap64 lockwin vdd vss

* BIAS
xbias ib_cp ib_opamp ib_vco ib_div ib_out vcm pd vdd vss bias

* REFERENCE AND DETECTOR
xrefbuf ref_in ref ref_clk pd vdd vss refbuf
xpfd ref tap32 hold up upb dn dnb lockwin vdd vss pfd

* PUMPS
* The main slice takes UP on its dn inputs, so a leading reference sinks from the integrator and raises vctrl.
xcpbias ib_cp trim2 trim1 trim0 vcm vbp vbpc vbn vbnc dump pd vdd vss cp_bias
xmain dn dnb up upb main dump vbp vbpc vbn vbnc vdd vss cp
xaux1 up upb dn dnb aux dump vbp vbpc vbn vbnc vdd vss cp
xaux2 up upb dn dnb aux dump vbp vbpc vbn vbnc vdd vss cp
xaux3 up upb dn dnb aux dump vbp vbpc vbn vbnc vdd vss cp
xaux4 up upb dn dnb aux dump vbp vbpc vbn vbnc vdd vss cp
xaux5 up upb dn dnb aux dump vbp vbpc vbn vbnc vdd vss cp

* FILTER
xfilter main aux vcm hold vctrl ib_opamp pd vdd vss loop_filter

* OSCILLATOR
xosc tankp tankn vctrl band3 band2 band1 band0 ib_vco pd vdd vss oscillator

* DIVIDER
xdiv tankp tankn div_rst clk2g clk1g tap32 tap64 ib_div pd vdd vss divider

* OUTPUT
xout tankp tankn clk2g clk1g ref_clk sel1 sel0 out_en clk_out ib_out pd vdd vss outbuf

* WIRE LOADS
cwup up vss 15f $ wire load estimate, PFD to six pump slices
cwupb upb vss 15f $ wire load estimate, PFD to six pump slices
cwdn dn vss 15f $ wire load estimate, PFD to six pump slices
cwdnb dnb vss 15f $ wire load estimate, PFD to six pump slices
cwtap tap32 vss 10f $ wire load estimate, divider to PFD
cwref ref vss 5f $ wire load estimate, reference buffer to PFD
cwtankp tankp vss 15f $ wire load estimate, tank to prescaler and output buffer
cwtankn tankn vss 15f $ wire load estimate, tank to prescaler and output buffer
cwdump dump vss 20f $ wire load estimate, dump node across six slices

.ends swavelo_analog
