.subckt bowfin_buffer in out vdd vss
xin in mid vdd vss bowfin_buffer_tap $ same input stage as the tap, so every ring node sees two equal gates
xp out mid vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ 20-80% rise near 50 ps into 60 fF
xn out mid vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ fall matched to rise
.ends bowfin_buffer

.subckt bowfin_buffer_tap in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.3 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ twice the nmos, trip point near mid-rail
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.3 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ area sets delay mismatch on the slow ring edge
.ends bowfin_buffer_tap
