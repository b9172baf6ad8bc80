bowfin_clockgen impulse sensitivity, small charge kicks into ph0 at spread phases
.include spice/bowfin_clockgen.spice

vsup vdd 0 {vdd}

* bias, with the pump's reference diode on iref
rsel0 vsel0 0 1k
rsel1 vsel1 0 1k
xbias vsel0 vsel1 iref vset ibias vdd 0 bowfin_bias
xiref iref iref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cvset vset 0 10f

* divider controls
vnsel nselsrc 0 {vdd}
rnsel0 nselsrc nsel0 1k
rnsel1 nselsrc nsel1 1k
vrst rstsrc 0 {vdd}
rrst rstsrc rst_b 1k

xclk vc ibias band0 band1 band2 band3 nsel0 nsel1 rst_b
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb vdd 0 bowfin_clockgen
cfb fb 0 10f

* start-up kick, once at t = 0
ikick xclk.ph0 xclk.ph4 pulse(0 200u 0 20p 20p 100p 1)
.options method=trap
.end
