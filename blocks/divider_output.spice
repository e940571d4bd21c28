.subckt divider_output div16 rst tap32 tap64 vdd vss
xdiv32 div16 rst div32 div32b vdd vss tspc_div2
xdiv64 div32 rst tap64 tap64b vdd vss tspc_div2

* FEEDBACK DRIVER
* tap32 is buffered apart from the /64 clock so that its edge is set here and not by the TSPC
* stage. The edge is kept slower than the reference's because the detector's DN offset, sized
* against the pump bench's slower edges, otherwise leaves the loop 6 to 23 ps late.
xmn_fb_mid fb_mid div32 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper, light load beside the /64 clock
xmp_fb_mid fb_mid div32 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper, light load beside the /64 clock
xmn_fb_out tap32 fb_mid vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ feedback edge that centres the loop's static error between ss_hot and ff_cold
xmp_fb_out tap32 fb_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ feedback edge that centres the loop's static error between ss_hot and ff_cold

* WIRE LOADS
cw32 div32 vss 2f $ wire load estimate, abutted stages
cwfb tap32 vss 2f $ wire load estimate, driver to port

.ends divider_output
