.subckt bowfin_divider clk nsel0 nsel1 rst_b fb vdd vss

* control inverters
xprst rst rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control, small
xnrst rst rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control, small
xpsel sel1_b nsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static control, small
xnsel sel1_b nsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static control, small

* johnson counter, every flop inverts
xff1 next q1_b clk vdd vss bowfin_divider_flop
xff2 q1_b q2 clk vdd vss bowfin_divider_flop
xff3 q2 q3_b clk vdd vss bowfin_divider_flop
xff4 q3_b q4 clk vdd vss bowfin_divider_flop

* restored flop outputs for the feedback
xpq3 q3 q3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives two select gates in the critical path
xnq3 q3 q3_b vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ half the pmos
xpq2 q2_b q2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one select gate
xnq2 q2_b q2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the pmos

* length select, x = q4 or q3, y = q3 or q2, z_b = not q2 or not q1
xpmx1 x sel1_b q4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, pmos half
xnmx1 x nsel1 q4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, nmos half
xpmx2 x nsel1 q3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, pmos half
xnmx2 x sel1_b q3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, nmos half
xpmy1 y sel1_b q3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, pmos half
xnmy1 y nsel1 q3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, nmos half
xpmy2 y nsel1 q2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, pmos half
xnmy2 y sel1_b q2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, nmos half
xpmz1 z_b sel1_b q2_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, pmos half
xnmz1 z_b nsel1 q2_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, nmos half
xpmz2 z_b nsel1 q1_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, pmos half
xnmz2 z_b sel1_b q1_b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transmission gate, nmos half

* next = not (x and (y or nsel0 and z_b) or rst)
* nsel0 high keeps the full johnson cycle (even n) and low drops one state (odd n)
* the z_b term leaves the main cycle alone and steers every stray state of an even n into it
xpnr pn1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three pmos in series at most
xpnx next x pn1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three pmos in series at most
xpny pn2 y pn1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three pmos in series at most
xpns next nsel0 pn2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three pmos in series at most
xpnz next z_b pn2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three pmos in series at most
xnnr next rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ reset only, not timed
xnnx next x nn1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two nmos in series on the timed path
xnny nn1 y vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two nmos in series on the timed path
xnns nn1 nsel0 nn2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three nmos in series on the even-n path
xnnz nn2 z_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three nmos in series on the even-n path

* fb = q1 and rst_b, low at once when rst_b falls
xpfb1 pf1 rst vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nor pull-up, two in series
xpfb2 gated q1_b pf1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ nor pull-up, two in series
xnfb1 gated rst vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ nor pull-down
xnfb2 gated q1_b vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ nor pull-down

* fb driver
* the pfd's input delay grows with its input's edge time, so fb must rise as fast as ref (about 40 ps) to keep the two paths matched
xdriver gated fb vdd vss bowfin_fb_driver

.ends bowfin_divider

* fb's output stage, which the charge bench also drives fb through
.subckt bowfin_fb_driver gated fb vdd vss
xpfbb fb_b gated vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on the nor
xnfbb fb_b gated vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pmos
xpfbo fb fb_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 15 fF of wire and the pfd input
xnfbo fb fb_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ half the pmos
.ends bowfin_fb_driver

* true single-phase clock flop, q_b samples not d on the rising clock edge
.subckt bowfin_divider_flop d q_b clk vdd vss
xp1 s1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the nmos
xp2 a clk s1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the nmos
xn1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ light d load
xp3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within half a clock at ff
xn2 b a s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate limits the output glitch
xn3 s2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate limits the output glitch
xp4 q_b b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives the next flop and the select gates
xn4 q_b clk s3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair, matched to the pmos
xn5 s3 b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair, matched to the pmos
.ends bowfin_divider_flop
