* gate load equal to the divider clock input, for the dummy taps
.subckt bowfin_clockgen_load clk vdd vss
xp vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ the four flops' clocked pmos, 2 um each
xn vss clk vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=8 ad=1.45 as=1.8125 pd=12.32 ps=15.4 $ the four flops' clocked nmos, 2.5 um each
.ends bowfin_clockgen_load

.subckt bowfin_clockgen vc ibias band0 band1 band2 band3 nsel0 nsel1 rst_b
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb vdd vss

* ring
xring vc ibias band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss bowfin_ring

* phase buffers
xbuf0 ph0 clk0 vdd vss bowfin_buffer
xbuf1 ph1 clk1 vdd vss bowfin_buffer
xbuf2 ph2 clk2 vdd vss bowfin_buffer
xbuf3 ph3 clk3 vdd vss bowfin_buffer
xbuf4 ph4 clk4 vdd vss bowfin_buffer
xbuf5 ph5 clk5 vdd vss bowfin_buffer
xbuf6 ph6 clk6 vdd vss bowfin_buffer
xbuf7 ph7 clk7 vdd vss bowfin_buffer

* taps
xtap0 ph0 tap0 vdd vss bowfin_buffer_tap
xtap1 ph1 tap1 vdd vss bowfin_buffer_tap
xtap2 ph2 tap2 vdd vss bowfin_buffer_tap
xtap3 ph3 tap3 vdd vss bowfin_buffer_tap
xtap4 ph4 tap4 vdd vss bowfin_buffer_tap
xtap5 ph5 tap5 vdd vss bowfin_buffer_tap
xtap6 ph6 tap6 vdd vss bowfin_buffer_tap
xtap7 ph7 tap7 vdd vss bowfin_buffer_tap

* divider on tap 0, dummy clock loads on the rest
xdiv tap0 nsel0 nsel1 rst_b fb vdd vss bowfin_divider
xload1 tap1 vdd vss bowfin_clockgen_load
xload2 tap2 vdd vss bowfin_clockgen_load
xload3 tap3 vdd vss bowfin_clockgen_load
xload4 tap4 vdd vss bowfin_clockgen_load
xload5 tap5 vdd vss bowfin_clockgen_load
xload6 tap6 vdd vss bowfin_clockgen_load
xload7 tap7 vdd vss bowfin_clockgen_load

* lane sampler inputs and their wire, 60 fF a phase
cclk0 clk0 vss 60f
cclk1 clk1 vss 60f
cclk2 clk2 vss 60f
cclk3 clk3 vss 60f
cclk4 clk4 vss 60f
cclk5 clk5 vss 60f
cclk6 clk6 vss 60f
cclk7 clk7 vss 60f

* estimated wire loads at 0.1 fF/um
* ring output to its buffer and tap, about 20 um
cph0 ph0 vss 2f
cph1 ph1 vss 2f
cph2 ph2 vss 2f
cph3 ph3 vss 2f
cph4 ph4 vss 2f
cph5 ph5 vss 2f
cph6 ph6 vss 2f
cph7 ph7 vss 2f

* tap to the divider or its dummy, about 30 um
ctap0 tap0 vss 3f
ctap1 tap1 vss 3f
ctap2 tap2 vss 3f
ctap3 tap3 vss 3f
ctap4 tap4 vss 3f
ctap5 tap5 vss 3f
ctap6 tap6 vss 3f
ctap7 tap7 vss 3f

.ends bowfin_clockgen
