* bowfin_ring

.subckt bowfin_ring_unit node bottom gate vss
xcap node bottom sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 12 fF, band 15 near 0.3 of band 0
xswitch bottom gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 kohm on, small off-state load
.ends bowfin_ring_unit

.subckt bowfin_ring_cell in mate out vbp vbn band0 band1 band2 band3 level0 level1 level2 level3 vdd vss

* starving pair
xstarvep top vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=34.8 as=34.8 pd=240.6 ps=240.6 $ 15 x the bias diode
xstarven foot vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=120.6 ps=120.6 $ 15 x the bias diode

* main and cross-coupled inverters
* The inverters stay at minimum length, because at 0.3 um band 0 runs at half
* its frequency. The cross-coupling is 0.6 of the main inverter, since at 0.3
* the starved ring held the latched pattern of alternate stages for good.
xmainp out in top vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three times the nmos, balanced edges
xmainn out in foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong against the starving limit, keeps tuning linear
xcrossp out mate top vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ 0.6 of main, the latched pattern must not hold
xcrossn out mate foot vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 0.6 of main

* band bank, band3 is the msb
* The units of a bit share one bottom plate, which an off bit holds at its level
* through 500 kohm divided by the bit's units. Every bit then has the same time
* constant of about 7 ns, over five periods at 800 MHz, and the ring settles
* within 50 ns of a band change. A floating plate was pumped up through its
* switch's drain junction and moved the ring's frequency for microseconds.
xunit0 out plate0 band0 vss bowfin_ring_unit
xunit1a out plate1 band1 vss bowfin_ring_unit
xunit1b out plate1 band1 vss bowfin_ring_unit
xunit2a out plate2 band2 vss bowfin_ring_unit
xunit2b out plate2 band2 vss bowfin_ring_unit
xunit2c out plate2 band2 vss bowfin_ring_unit
xunit2d out plate2 band2 vss bowfin_ring_unit
xunit3a out plate3 band3 vss bowfin_ring_unit
xunit3b out plate3 band3 vss bowfin_ring_unit
xunit3c out plate3 band3 vss bowfin_ring_unit
xunit3d out plate3 band3 vss bowfin_ring_unit
xunit3e out plate3 band3 vss bowfin_ring_unit
xunit3f out plate3 band3 vss bowfin_ring_unit
xunit3g out plate3 band3 vss bowfin_ring_unit
xunit3h out plate3 band3 vss bowfin_ring_unit
xhold0 plate0 level0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=67.86 $ 500 kohm, 1.1 fF at the plate
xhold1 plate1 level1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=33.96 $ 250 kohm for two units
xhold2 plate2 level2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=17.01 $ 125 kohm for four units
xhold3 plate3 level3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=8.53 $ 62 kohm for eight units
.ends bowfin_ring_cell

.subckt bowfin_ring vc ibias band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* fixed starving current, 2 x ibias and a bleeder
* The bleeder keeps the ring starved but running while the bias has not yet
* started after a supply ramp.
xibias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA reference, long for matching
xfixed1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy
xfixed2 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit copy
xbleed vbp vss vss sky130_fd_pr__res_high_po w=1 l=80 $ 26 kohm, about 40 uA at vbp near 1.05 V

* tuning current
* Two degenerated branches are summed. The native one is linear from the bottom
* of the range, and the low-threshold one adds a slope that grows above 0.5 V,
* which cancels the ring's own compression of frequency against current.
xtune vbp vc degen vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns on near 0.5 V
xdegen degen vss vss sky130_fd_pr__res_high_po w=1 l=32 $ 10 kohm sets the main slope
xnative vbp vc degenn vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ conducts from vc = 0
xdegenn degenn vss vss sky130_fd_pr__res_high_po w=1 l=240 $ 78 kohm, a small linear share

* bias diodes
xdiodep vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold holds vbp near 1 V for tuning headroom
xcopyp vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 copy for the nmos side
xdioden vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same length as the starving nmos
xdecp vbp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF to ground, pulls vbp low during a supply ramp
xdecn vbn vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

* plate levels
* An off bit's plates are held near vdd less an nmos threshold, so their swing
* of about 1.7 V stays inside the rails. Held at vdd they reached 2.6 V across
* the 1.8 V switch. An on bit's level is at vss, so its resistor carries no
* current. The pmos sit in a well of their own at the level source.
xlevelsrc vdd vdd high vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ follower, 50 mV dip while it charges a bit's plates
xlevelbleed high vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=6.84 $ 50 kohm, 20 uA keeps the follower quick to recover
xlevelp0 level0 band0 high high sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, only 0.95 V of gate drive
xleveln0 level0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the switches hold the plates
xlevelp1 level1 band1 high high sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleveln1 level1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlevelp2 level2 band2 high high sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleveln2 level2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlevelp3 level3 band3 high high sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xleveln3 level3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring
* ph<k> is driven from ph<k+3> and cross-coupled with ph<k+4>, so each
* rising edge follows the one before it by an eighth of a period.
xcell0 ph3 ph4 ph0 vbp vbn band0 band1 band2 band3 level0 level1 level2 level3 vdd vss bowfin_ring_cell
xcell1 ph4 ph5 ph1 vbp vbn band0 band1 band2 band3 level0 level1 level2 level3 vdd vss bowfin_ring_cell
xcell2 ph5 ph6 ph2 vbp vbn band0 band1 band2 band3 level0 level1 level2 level3 vdd vss bowfin_ring_cell
xcell3 ph6 ph7 ph3 vbp vbn band0 band1 band2 band3 level0 level1 level2 level3 vdd vss bowfin_ring_cell
xcell4 ph7 ph0 ph4 vbp vbn band0 band1 band2 band3 level0 level1 level2 level3 vdd vss bowfin_ring_cell
xcell5 ph0 ph1 ph5 vbp vbn band0 band1 band2 band3 level0 level1 level2 level3 vdd vss bowfin_ring_cell
xcell6 ph1 ph2 ph6 vbp vbn band0 band1 band2 band3 level0 level1 level2 level3 vdd vss bowfin_ring_cell
xcell7 ph2 ph3 ph7 vbp vbn band0 band1 band2 band3 level0 level1 level2 level3 vdd vss bowfin_ring_cell
.ends bowfin_ring
