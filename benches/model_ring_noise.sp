bowfin_clockgen device noise into ph0 with the ring held at points of its cycle
.include spice/bowfin_clockgen.spice
.option sparse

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

* ring nodes held at the waveform through 1 ohm senses, which add no noise
* of their own, so v(xclk.ph0, held0) is the noise current into ph0 times 1 ohm
rsense0 xclk.ph0 held0 1 noisy=0
rsense1 xclk.ph1 held1 1 noisy=0
rsense2 xclk.ph2 held2 1 noisy=0
rsense3 xclk.ph3 held3 1 noisy=0
rsense4 xclk.ph4 held4 1 noisy=0
rsense5 xclk.ph5 held5 1 noisy=0
rsense6 xclk.ph6 held6 1 noisy=0
rsense7 xclk.ph7 held7 1 noisy=0
vhold0 held0 0 0
vhold1 held1 0 0
vhold2 held2 0 0
vhold3 held3 0 0
vhold4 held4 0 0
vhold5 held5 0 0
vhold6 held6 0 0
vhold7 held7 0 0
.end
