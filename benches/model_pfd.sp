bowfin_pfd reset pulse with the pump as its load, ref and fb aligned
vsup vdd 0 {vdd}
.csparam vhigh={vdd}

* bias, preset code, ring input device on ibias
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
xbias vsel0 vsel1 iref vset ibias vdd 0 bowfin_bias
xring ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ref and fb at 100 MHz through 50 ohm with 50 ps edges
vref refsource 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
rref refsource ref 50
vfb fbsource 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
rfb fbsource fb 50
venable enablesource 0 {vdd}
renable enablesource enable 1k

xpfd ref fb enable up up_b dn dn_b vdd 0 bowfin_pfd
xpump up up_b dn dn_b iref trim0 trim1 trim2 trim3 trim4 trim5 vc nwell nwell pwell pwell vdd 0 bowfin_pump

* wire loads of the pll level
cref ref 0 10f
cfb fb 0 15f
cup up 0 3f
cup_b up_b 0 3f
cdn dn 0 3f
cdn_b dn_b 0 3f
.options method=trap
.end
