bowfin_pump current against vc and trim, UP and DN alone, and its noise with both on
vsup vdd 0 {vdd}
.csparam vhigh={vdd}

* bias, preset code, ring input device on ibias
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
xbias vsel0 vsel1 iref vset ibias vdd 0 bowfin_bias
xring ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* up and dn levels through kit inverters
.subckt model_pump_inv y a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends model_pump_inv

vupset upset 0 0
xupb up_b upset vdd 0 model_pump_inv
xup up up_b vdd 0 model_pump_inv
vdnset dnset 0 0
xdnb dn_b dnset vdd 0 model_pump_inv
xdn dn dn_b vdd 0 model_pump_inv

* forced control voltage through a 10 ohm sense that adds no noise, wells tied to their drives
.option sparse
vc vcheld 0 {vdd/2}
rsense vc vcheld 10 noisy=0
xpump up up_b dn dn_b iref trim0 trim1 trim2 trim3 trim4 trim5 vc nwell nwell pwell pwell vdd 0 bowfin_pump
.end
