* bowfin-pll closed loop with behavioural models (B-sources), fitted ring and divider
* scripts/loop.tcl takes the blocks' subcircuits from here into spice/bowfin_pll.spice's top and
* includes the kit's models and the cells, which the ring's devices and fb's output stage below
* need when the deck is run alone

.param vdd=1.8
.param fref=100e6
.param tmax=25p

* ring and divider fitted at one band and corner, with the tuning taken as
* linear through (vstart, fring) at slope kvco, and the ring's lag behind vc
.param fring=800e6
.param kvco=74e6
.param vstart=1.1435
.param ring_tau=10n
.param tdivider=300p
.param phases=1

* fb rises at 110.3 ns, so enable rises 5 ns ahead and ref crosses 0.5 ns after
.param tenable=105.3n
.param tref=0.775n
.param tstop=2.3053u

.func high(x) {0.5*(1+tanh(40*x))}

.subckt bowfin_model_pfd ref fb enable up up_b dn dn_b vdd vss
cref ref vss 5f
cfb fb vss 5f

* edge detectors
rrefdelay ref refdelay 1k
crefdelay refdelay vss 30f
rfbdelay fb fbdelay 1k
cfbdelay fbdelay vss 30f
benable live vss v = high(v(enable,vss)-v(vdd,vss)/2)
bsetup setup vss v = high(v(ref,vss)-v(vdd,vss)/2)*high(v(vdd,vss)/2-v(refdelay,vss))*v(live,vss)
bsetdn setdn vss v = high(v(fb,vss)-v(vdd,vss)/2)*high(v(vdd,vss)/2-v(fbdelay,vss))*v(live,vss)

* reset delay
* an ideal line delays the and of the states, so the reset stays asserted for
* a whole delay and can't settle halfway with the latches.
bboth both vss v = high(v(stateup,vss)-0.5)*high(v(statedn,vss)-0.5)
tboth both vss bothdelay vss z0=50 td=150p
rboth bothdelay vss 50
bclear clear vss v = high(v(bothdelay,vss)-0.5) + 1 - v(live,vss)

* flip-flops as latched states from 0 to 1, about 1 ps to switch
cstateup stateup vss 1f
cstatedn statedn vss 1f
rstateup stateup vss 1g
rstatedn statedn vss 1g
bstateup vss stateup i = 1m*(v(setup)*(1-v(stateup)) - v(clear)*v(stateup) + high(v(stateup)-0.5) - v(stateup))
bstatedn vss statedn i = 1m*(v(setdn)*(1-v(statedn)) - v(clear)*v(statedn) + high(v(statedn)-0.5) - v(statedn))

bup up vss v = v(vdd,vss)*v(stateup,vss)
bup_b up_b vss v = v(vdd,vss)*(1-v(stateup,vss))
bdn dn vss v = v(vdd,vss)*v(statedn,vss)
bdn_b dn_b vss v = v(vdd,vss)*(1-v(statedn,vss))
.ends bowfin_model_pfd

.subckt bowfin_model_pump up up_b dn dn_b iref trim0 trim1 trim2 trim3 trim4 trim5 vc
+ nwell nwell_drive pwell pwell_drive vdd vss
viref iref sink 0
rsink sink vss 20k
btrim code vss v = high(v(trim0,vss)-v(vdd,vss)/2) + 2*high(v(trim1,vss)-v(vdd,vss)/2)
+ + 4*high(v(trim2,vss)-v(vdd,vss)/2) + 8*high(v(trim3,vss)-v(vdd,vss)/2)
+ + 16*high(v(trim4,vss)-v(vdd,vss)/2) + 32*high(v(trim5,vss)-v(vdd,vss)/2)
bpump vss vc i = i(viref)*(16+v(code,vss))/16
+ * (high(v(up,vss)-v(vdd,vss)/2) - high(v(dn,vss)-v(vdd,vss)/2))
rnwell nwell_drive nwell 1
rpwell pwell_drive pwell 1
rnwelltie nwell vdd 1meg
rpwelltie pwell vss 1meg
.ends bowfin_model_pump

.subckt bowfin_model_filter vc vset force force_b vdd vss
rzero vc zero 10k
czero zero vss 48p
cpole vc vss 0.6p
bforce vc vset i = 1m*v(vc,vset)*high(v(force,vss)-v(vdd,vss)/2)
.ends bowfin_model_filter

.subckt bowfin_model_bias vsel0 vsel1 iref vset ibias vdd vss
biref vdd iref i = 20u*v(vdd,vss)/1.8
bibias vdd ibias i = 20u*v(vdd,vss)/1.8
btap tap vss v = v(vdd,vss)*(0.5 - 0.15*high(v(vsel0,vss)-v(vdd,vss)/2)
+ + 0.15*high(v(vsel1,vss)-v(vdd,vss)/2))
rtap tap vset 10k
.ends bowfin_model_bias

* phase is kept as the excess over fring x time, in cycles on 1 nF, so that
* its voltage stays small and the error control stays tight over the run.
.subckt bowfin_model_clockgen vc ibias band0 band1 band2 band3 nsel0 nsel1 rst_b
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb vdd vss
* ibias into the ring's input device
xibias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
isupply vdd vss 3m
* the ring's tuning gates, so that vc carries the capacitance that the charge bench measures and
* the model is given; their sources and drains are grounded, as in the charge bench
xtune vss vc vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnative vss vc vss vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the frequency follows vc through the first-order lag of the starving bias; for a ring_tau
* of 0, scripts/loop.tcl leaves out blag and clag and the phase reads vc itself
blag vss tuned i = 1n*(v(vc,vss)-v(tuned,vss))/{ring_tau}
clag tuned vss 1n
cphase phase vss 1n
rphase phase vss 1g
bphase vss phase i = 1n*max({kvco}*(v(tuned,vss)-{vstart}), -0.9*{fring})
bratio ratio vss v = 5 + high(v(nsel0,vss)-v(vdd,vss)/2) + 2*high(v(nsel1,vss)-v(vdd,vss)/2)
* edges are linear ramps in phase (asin of sin), so an edge is linear in time
* and the crossings read from the waveform are exact at any step. With phases = 0
* clk1 to clk7 stay low, since the step control spends most of a run's time points
* on their edges and nothing in the loop reads them.
.func ramp(x,width) {max(0,min(1,0.5+asin(sin(6.283185307*x))/(6.283185307*width)))}
bclk0 raw0 vss v = v(vdd,vss)*ramp({fring}*time+v(phase,vss), 0.03)
bclk1 raw1 vss v = {phases}*v(vdd,vss)*ramp({fring}*time+v(phase,vss)-0.125, 0.03)
bclk2 raw2 vss v = {phases}*v(vdd,vss)*ramp({fring}*time+v(phase,vss)-0.25, 0.03)
bclk3 raw3 vss v = {phases}*v(vdd,vss)*ramp({fring}*time+v(phase,vss)-0.375, 0.03)
bclk4 raw4 vss v = {phases}*v(vdd,vss)*ramp({fring}*time+v(phase,vss)-0.5, 0.03)
bclk5 raw5 vss v = {phases}*v(vdd,vss)*ramp({fring}*time+v(phase,vss)-0.625, 0.03)
bclk6 raw6 vss v = {phases}*v(vdd,vss)*ramp({fring}*time+v(phase,vss)-0.75, 0.03)
bclk7 raw7 vss v = {phases}*v(vdd,vss)*ramp({fring}*time+v(phase,vss)-0.875, 0.03)
rclk0 raw0 clk0 50
rclk1 raw1 clk1 50
rclk2 raw2 clk2 50
rclk3 raw3 clk3 50
rclk4 raw4 clk4 50
rclk5 raw5 clk5 50
rclk6 raw6 clk6 50
rclk7 raw7 clk7 50
cclk0 clk0 vss 60f
cclk1 clk1 vss 60f
cclk2 clk2 vss 60f
cclk3 clk3 vss 60f
cclk4 clk4 vss 60f
cclk5 clk5 vss 60f
cclk6 clk6 vss 60f
cclk7 clk7 vss 60f
bfb rawfb vss v = v(vdd,vss)*ramp(({fring}*(time-{tdivider})+v(phase,vss))/v(ratio,vss), 0.005)
* fb leaves through the divider's own output stage, because the pfd's delay follows fb's edge
* (failure note "Charge bench fb sharper than the loop's")
rfb rawfb fbin 50
xfbdriver fbin fb vdd vss bowfin_fb_driver
.ends bowfin_model_clockgen

.subckt bowfin_model_pll ref enable force force_b vsel0 vsel1 band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 trim5 nsel0 nsel1 rst_b
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb vdd vss
xpfd ref fb enable up up_b dn dn_b vdd vss bowfin_model_pfd
xpump up up_b dn dn_b iref trim0 trim1 trim2 trim3 trim4 trim5 vc
+ nwell nwell pwell pwell vdd vss bowfin_model_pump
xfilter vc vset force force_b vdd vss bowfin_model_filter
xbias vsel0 vsel1 iref vset ibias vdd vss bowfin_model_bias
xclockgen vc ibias band0 band1 band2 band3 nsel0 nsel1 rst_b
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb vdd vss bowfin_model_clockgen
.ends bowfin_model_pll

* testbench
vsup vdd 0 {vdd}
vhigh high 0 {vdd}
vref source 0 pulse(0 {vdd} {tref} 50p 50p {0.5/fref-50p} {1/fref})
rref source ref 50
venable enablesource 0 pwl(0 0 {tenable} 0 {tenable+100p} {vdd})
renable enablesource enable 1k
rforce force 0 1k
rforce_b force_b high 1k
rvsel0 vsel0 0 1k
rvsel1 vsel1 0 1k
rband0 band0 0 1k
rband1 band1 0 1k
rband2 band2 0 1k
rband3 band3 0 1k
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 high 1k
rtrim4 trim4 high 1k
rtrim5 trim5 0 1k
rnsel0 nsel0 high 1k
rnsel1 nsel1 high 1k
vrst_b resetsource 0 pwl(0 0 10n 0 10.1n {vdd})
rrst_b resetsource rst_b 1k

xpll ref enable force force_b vsel0 vsel1 band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 trim5 nsel0 nsel1 rst_b
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 fb vdd 0 bowfin_model_pll

.ic v(xpll.vc)={vstart} v(xpll.xfilter.zero)={vstart}
.option method=trap
.tran {tmax} {tstop} 0 {tmax}

.control
run
rusage time
rusage elapsed
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(ref) v(fb) v(xpll.vc) v(clk0) i(vsup)
.endc

.end
