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

.subckt bowfin_pfd_nor a b y vdd vss wn=1 wp=2
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends bowfin_pfd_nor

* y falls on a rising clk and is pulled high again by rst
* weak keepers hold y, and x while clk is high, so a stalled fb or a dc operating point leaves no floating node
.subckt bowfin_pfd_flop clk rst y q vdd vss
xpr pre rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge of x, series pair
xpc x clk pre vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge of x, series pair
xnr x rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls x low fast on reset
xpx y x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ resets y within 30 ps
xnx y x stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets y on the clock edge
xnc stack clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets y on the clock edge
xkeep q y vdd vss bowfin_pfd_inv wn=0.42 wp=0.42 l=1 $ weak, loses to xpx and xnx
* the low half of the x keeper is gated by clk, since an ungated one held x low against
* the precharge at ss and -40 C and the flop never set
xsense x xk vdd vss bowfin_pfd_inv wn=0.42 wp=0.42 $ minimum, senses x for its keeper
xholdp x xk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to xnr
xholdn x xk low vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, loses to the precharge
xholdc low clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, gates the hold
.ends bowfin_pfd_flop

* complementary outputs, set by y and reset by d (falling) and e (rising)
* the pass gate in the q_b path matches the inverter of the q path, and the weak
* cross-coupled pair pulls the up/up_b crossings together; scale widens the q path for out's load
.subckt bowfin_pfd_driver y d e q out out_b vdd vss wn_out=4 wp_out=12 wn_outb=4 wp_outb=6 scale=1
xq y q vdd vss bowfin_pfd_inv wn={scale} wp={2*scale} $ drives the set input of xa
xpn y vdd q_b vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ sized to match xq at scale 1
xpp y vss q_b vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ sized to match xq at scale 1
xa q d a vdd vss bowfin_pfd_nand wn={4*scale} wp={8*scale} $ stacked nfets for the set edge of out, wide pfet on d for its reset edge
xb q_b e b vdd vss bowfin_pfd_nor wn=4 wp=12 $ nfet on e for the reset edge of out_b, wide stacked pfets for the set edge
xout a out vdd vss bowfin_pfd_inv wn={wn_out} wp={wp_out}
xoutb b out_b vdd vss bowfin_pfd_inv wn={wn_outb} wp={wp_outb}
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

* output drivers
* the pump's pins couple to each other by about 11 fF (up to up_b, dn to dn_b, dn to up_b),
* so with aligned edges dn and up_b see about 55 fF and up and dn_b about 40 fF; each
* inverter is sized for its pin, and the q path and its nand for that inverter's gate
* dn's q path and nand are 1.2 times up's, both edges of that nand, so that dn's rise and
* fall stay within 2 ps of up's at every corner; the q_b paths of the two sides are equal
xdrvup y_up d e q_up up up_b vdd vss bowfin_pfd_driver wn_out=4.6 wp_out=13.8 wn_outb=7.5 wp_outb=13 $ up about 40 fF, up_b about 55 fF
xdrvdn y_dn d e q_dn dn dn_b vdd vss bowfin_pfd_driver wn_out=5.8 wp_out=16.05 wn_outb=5.6 wp_outb=9.4 scale=1.205 $ dn about 55 fF, dn_b about 40 fF

* reset, sensed at the pins
* up and dn pull d low and up_b and dn_b pull e high, each through its own resistor, so that
* up and up_b are reset by paths of equal depth
xboth up dn both_b vdd vss bowfin_pfd_nand wn=6 wp=2 $ wide stacked nfets, so the resistor sets the delay
xboth_b up_b dn_b both vdd vss bowfin_pfd_nor wn=2 wp=16 $ wide stacked pfets, keeps e in step with d

* delay
* res_high_po, the bias's resistor, into the gates of xa, xb and xrst, which move by about 2% over
* the corners where a mim cap moves by 13%, so this share of the pulse follows r as 1 / icp does
xdelay both_b d vss sky130_fd_pr__res_high_po w=1.41 l=4 $ about 35 ps of the pulse, short enough to keep ss under 250 ps
xdelay_b both e vss sky130_fd_pr__res_high_po w=1.41 l=4 $ same as xdelay
xrst d enable rst vdd vss bowfin_pfd_nand wn=2 wp=2 $ resets both flops, and holds them while enable is low

.ends bowfin_pfd
