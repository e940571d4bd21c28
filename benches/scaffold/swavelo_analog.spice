.subckt swavelo_analog ref_in hold div_rst pd band3 band2 band1 band0 trim2 trim1 trim0 sel1 sel0 out_en
+ clk_out ref_clk tap32 tap64 lockwin vdd vss

* REFERENCE AND DETECTOR
xrefbuf ref_in ref_pfd ref_clk pd vdd vss refbuf
xpfd ref_pfd tap32 hold up upb dn dnb lockwin vdd vss pfd

* PUMPS
* The main slice gets up and dn swapped, so on UP it sinks from the
* integrator's inverting input while the auxiliary slices source into R1 || C1.
xmain dn dnb up upb main dump vbp vbpc vbn vbnc vdd vss cp
xaux1 up upb dn dnb aux dump vbp vbpc vbn vbnc vdd vss cp
xaux2 up upb dn dnb aux dump vbp vbpc vbn vbnc vdd vss cp
xaux3 up upb dn dnb aux dump vbp vbpc vbn vbnc vdd vss cp
xaux4 up upb dn dnb aux dump vbp vbpc vbn vbnc vdd vss cp
xaux5 up upb dn dnb aux dump vbp vbpc vbn vbnc vdd vss cp
xpumpbias ib_cp trim2 trim1 trim0 vcm vbp vbpc vbn vbnc dump pd vdd vss cp_bias

* FILTER, OSCILLATOR AND DIVIDER
xfilter main aux vcm hold vctrl ib_opamp pd vdd vss loop_filter
xosc vcop vcon vctrl band3 band2 band1 band0 ib_vco pd vdd vss oscillator
xdiv vcop vcon div_rst clk2g clk1g tap32 tap64 ib_div pd vdd vss divider

* OUTPUT AND BIAS
xoutbuf vcop vcon clk2g clk1g ref_clk sel1 sel0 out_en clk_out ib_out pd vdd vss outbuf
xbias ib_cp ib_opamp ib_vco ib_div ib_out vcm pd vdd vss bias
.ends swavelo_analog
