.subckt bowfin_pfd_inv a y vdd vss wn=0.5 wp=1 l=0.15
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends bowfin_pfd_inv

.subckt bowfin_pfd_nand a b y vdd vss wn=1 wp=1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends bowfin_pfd_nand

* y falls on a rising clk and is pulled high again by rst
* the weak keeper holds y while clk is low, so a stalled fb or a dc operating point leaves no floating node
.subckt bowfin_pfd_flop clk rst y q vdd vss
xpr pre rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge of x, series pair
xpc x clk pre vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge of x, series pair
xnr x rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls x low fast on reset
xpx y x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ resets y within 30 ps
xnx y x stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets y on the clock edge
xnc stack clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets y on the clock edge
xkeep q y vdd vss bowfin_pfd_inv wn=0.42 wp=0.42 l=1 $ weak, loses to xpx and xnx
.ends bowfin_pfd_flop

* complementary outputs
* the pass gate in the out_b path matches the extra inverter of the out path within 6 ps at tt, ss
* and ff, and the weak cross-coupled pair pulls the two crossings together
.subckt bowfin_pfd_driver y q out out_b vdd vss
xq y q vdd vss bowfin_pfd_inv wn=2 wp=4 $ drives the reset nand and both output paths
xa q a vdd vss bowfin_pfd_inv wn=1 wp=2 $ matches the pass gate delay
xpn q vdd b vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ sized to match xa within 6 ps
xpp q vss b vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ sized to match xa within 6 ps
xout a out vdd vss bowfin_pfd_inv wn=2 wp=4 $ about 15 fF of switch gates and wire
xoutb b out_b vdd vss bowfin_pfd_inv wn=2 wp=4 $ about 15 fF of switch gates and wire
xkeep out out_b vdd vss bowfin_pfd_inv wn=0.42 wp=0.42 $ weak, aligns the crossings
xkeepb out_b out vdd vss bowfin_pfd_inv wn=0.42 wp=0.42 $ weak, aligns the crossings
.ends bowfin_pfd_driver

.subckt bowfin_pfd ref fb enable up up_b dn dn_b vdd vss

* input buffers
xref1 ref ref_b vdd vss bowfin_pfd_inv $ small load on the 50 ohm source
xref2 ref_b ref_clk vdd vss bowfin_pfd_inv wn=1 wp=2 $ sharpens the clock edge
xfb1 fb fb_b vdd vss bowfin_pfd_inv $ same as the ref path
xfb2 fb_b fb_clk vdd vss bowfin_pfd_inv wn=1 wp=2 $ same as the ref path

* flip-flops
xflopup ref_clk rst y_up q_up vdd vss bowfin_pfd_flop
xflopdn fb_clk rst y_dn q_dn vdd vss bowfin_pfd_flop
xdrvup y_up q_up up up_b vdd vss bowfin_pfd_driver
xdrvdn y_dn q_dn dn dn_b vdd vss bowfin_pfd_driver

* reset
* the loop of two nands, the flop and its output inverter is itself the reset delay, about 150 ps at tt
* (110 ps at ff, 200 ps at ss), so no delay stages are added
xboth q_up q_dn both_b vdd vss bowfin_pfd_nand wn=2 wp=1 $ wide stacked nfets for the falling edge
xrst both_b enable rst vdd vss bowfin_pfd_nand wn=2 wp=4 $ wide pfets, drives both flops

.ends bowfin_pfd
