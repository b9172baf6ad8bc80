* bowfin_pll: the whole loop

.subckt bowfin_pll ref enable force force_b vsel0 vsel1 band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 trim5 nsel0 nsel1 rst_b
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb vdd vss

xpfd ref fb enable up up_b dn dn_b vdd vss bowfin_pfd

* each well is tied to its drive here, so a bench can split the pair
xpump up up_b dn dn_b iref trim0 trim1 trim2 trim3 trim4 trim5 vc
+ nwell nwell pwell pwell vdd vss bowfin_pump

xfilter vc vset force force_b vdd vss bowfin_filter

xbias vsel0 vsel1 iref vset ibias vdd vss bowfin_bias

xclockgen vc ibias band0 band1 band2 band3 nsel0 nsel1 rst_b
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb vdd vss bowfin_clockgen

* wire loads
* every route is taken as met2 at 0.1 fF/um (area and fringe), with lengths
* from a floorplan of the pump and filter (C1 alone is 160 um square) beside
* the ring, the bias above the pump, and the PFD between divider and pump.
cref ref vss 10f $ 100 um from the logic
cenable enable vss 5f $ 50 um from the logic
cfb fb vss 15f $ 150 um, divider to pfd
cup up vss 3f $ 30 um, pfd to pump
cup_b up_b vss 3f $ 30 um, pfd to pump
cdn dn vss 3f $ 30 um, pfd to pump
cdn_b dn_b vss 3f $ 30 um, pfd to pump
cvc vc vss 30f $ 300 um, pump to filter to ring
ciref iref vss 10f $ 100 um, bias to pump
cvset vset vss 10f $ 100 um, bias to filter
cibias ibias vss 20f $ 200 um, bias to ring

.ends bowfin_pll
