.subckt refbuf in out ref_clk pd vdd vss

* INPUT
xmn_in in_b in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small pad load, takes the 200 ps input edge
xmp_in in_b in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ small pad load, takes the 200 ps input edge

* PFD BRANCH
xmp_gate_in gate_pu in_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pull-up, matches the clock branch
xmp_gate_pd gated pd gate_pu vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pull-up, matches the clock branch
xmn_gate_in gated in_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-down
xmn_gate_pd gated pd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds out low in power-down
xmn_out_mid out_mid gated vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper
xmp_out_mid out_mid gated vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper
xmn_out out out_mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 100 ps edge into the PFD and 20 fF of wire
xmp_out out out_mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 100 ps edge into the PFD and 20 fF of wire

* CLOCK BRANCH
* The dummy NOR input is tied to vss so that this branch has the same gate and delay as the PFD branch.
xmp_clock_in clock_pu in_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ series pull-up, same shape as the PFD branch
xmp_clock_on clock_gated vss clock_pu vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ series pull-up, same shape as the PFD branch
xmn_clock_in clock_gated in_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ pull-down
xmn_clock_off clock_gated vss vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ dummy, keeps the output load equal
xmn_clock_mid clock_mid clock_gated vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ taper
xmp_clock_mid clock_mid clock_gated vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ taper
xmn_clock_out ref_clk clock_mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives 50 fF of logic clock input and wire
xmp_clock_out ref_clk clock_mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives 50 fF of logic clock input and wire

.ends refbuf
