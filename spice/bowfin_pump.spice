* bowfin_pump

.subckt bowfin_pump up up_b dn dn_b iref trim0 trim1 trim2 trim3 trim4 trim5 vc nwell nwell_drive pwell pwell_drive vdd vss

* trim dac
* one finger of w = 1, l = 4 is 0.15 uA, an eighth of a trim step; the reference is 135 fingers rather than 128 to take out the gain of the n copy below, whose drain sits 0.2 V above its diode
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=135 l=4 nf=135 ad=19.72 as=19.575 pd=175.44 ps=174.15
* sixteen fingers always on, then binary legs of 1 to 32 fingers
xleg leg iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=16 ad=2.32 as=2.32 pd=20.64 ps=20.64
xleg0 leg0 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.145 pd=2.58 ps=1.29
xleg1 leg1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg2 leg2 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
xleg3 leg3 iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=8 ad=1.16 as=1.16 pd=10.32 ps=10.32
xleg4 leg4 iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=16 ad=2.32 as=2.465 pd=20.64 ps=21.93
xleg5 leg5 iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=32 ad=4.64 as=4.64 pd=41.28 ps=41.28
* leg switches, small against the legs
xon vgp vdd leg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim0 vgp trim0 leg0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim1 vgp trim1 leg1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim2 vgp trim2 leg2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim3 vgp trim3 leg3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim4 vgp trim4 leg4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim5 vgp trim5 leg5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* adaptive gate bias
* the diodes carry icp/8 and are about 1.5 times wider per current than the mirrors they bias, so the bulk-driven devices settle near 3 kT/q of forward bulk bias
* wider diodes raise the bulk drive and with it the junction current of the wells
xgatep vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=2 nf=16 ad=52.2 as=52.2 pd=364.64 ps=364.64
xcopyp vgn vgp vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=2 nf=16 ad=52.2 as=52.2 pd=364.64 ps=364.64
xgaten vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=8 ad=23.2 as=23.2 pd=162.32 ps=162.32
* eight diodes of xgaten side by side, so icp into the p reference
xsink vcp vgn vss vss sky130_fd_pr__nfet_01v8 w=1280 l=2 nf=64 ad=185.6 as=185.6 pd=1298.56 ps=1298.56

* p reference, bulk driven, the n-well driven from the bottom device's drain
* bottom 2000/2 keeps 50 uA in weak inversion with a mismatch near 0.25%
* the 256/1 cascode is a quarter of the first cut's width, because its drain is the steered node and every femtofarad there shares charge with vc
* l = 1 is kept, since at l = 0.5 the mirrors moved by 1% over vc at ff and 30 mismatch samples reached 2.08%
xpref nwell_drive vgp vdd nwell sky130_fd_pr__pfet_01v8 w=2000 l=2 nf=80 ad=290 as=319 pd=2023.2 ps=2225.52
xprefc vcp vcp nwell_drive nwell sky130_fd_pr__pfet_01v8 w=256 l=1 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22

* p copy into the n reference
xpfeed pfeed vgp vdd nwell sky130_fd_pr__pfet_01v8 w=2000 l=2 nf=80 ad=290 as=290 pd=2023.2 ps=2023.2
xpfeedc vcn vcp pfeed nwell sky130_fd_pr__pfet_01v8 w=256 l=1 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22

* n reference, bulk driven in deep n-well, the p-well driven from the bottom device's drain
* same reasons as the p side, at about three times the mobility
xnref pwell_drive vgn vss pwell sky130_fd_pr__nfet_01v8 w=800 l=2 nf=32 ad=116 as=123.25 pd=809.28 ps=859.86
xnrefc vcn vcn pwell_drive pwell sky130_fd_pr__nfet_01v8 w=72 l=1 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32

* gate drivers of the steering switches
* each switch is a transmission gate, and both gates of a side take their four gate signals from these local inverters
* the n gates get a fast rise and a slow fall, the p gates a fast fall and a slow rise, so the gate that turns on conducts before the other lets go and the steered node never floats
* twice the first cut's widths, since each drawn gate net carries 14 to 21 fF of wiring beside its switch
* the same drivers on both sides keep the up and dn edges matched, since the pfd sees equal loads
xupgnp up_gn up_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast rise of the n gates
xupgnn up_gn up_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ slow fall, about 20 ps of overlap
xupgnbp up_gnb up vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xupgnbn up_gnb up vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xupgpp up_gp up vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ slow rise of the p gates
xupgpn up_gp up vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fast fall
xupgpbp up_gpb up_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xupgpbn up_gpb up_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdngnp dn_gn dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdngnn dn_gn dn_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdngnbp dn_gnb dn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdngnbn dn_gnb dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdngpp dn_gp dn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdngpn dn_gp dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdngpbp dn_gpb dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdngpbn dn_gpb dn_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* up source, steered to vc or to the dummy node
* transmission gates, n of 4 and p of 8, turn on at the same gate levels for up and dn at every vc, which single-type switches do not
* the p part carries up near the top of the range and the n part near the bottom
* up's p parts are 16 wide, which halves their drop at 1.5 V and the slow corner and leaves the cascode 14 mV more
xup upb vgp vdd nwell sky130_fd_pr__pfet_01v8 w=2000 l=2 nf=80 ad=290 as=290 pd=2023.2 ps=2023.2
xupc upx vcp upb nwell sky130_fd_pr__pfet_01v8 w=256 l=1 nf=16 ad=37.12 as=41.76 pd=260.64 ps=293.22
xupon vc up_gp upx vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xuponn vc up_gn upx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xupoff dummy up_gpb upx vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xupoffn dummy up_gnb upx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dn sink, steered to vc or to the dummy node
xdn dnb vgn vss pwell sky130_fd_pr__nfet_01v8 w=800 l=2 nf=32 ad=116 as=116 pd=809.28 ps=809.28
xdnc dnx vcn dnb pwell sky130_fd_pr__nfet_01v8 w=72 l=1 nf=6 ad=10.44 as=13.92 pd=73.74 ps=98.32 $ 72/1 takes 7 fF off dnx, and dn has headroom to spare at 0.3 V
xdnon vc dn_gn dnx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnonp vc dn_gp dnx vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdnoff dummy dn_gnb dnx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnoffp dummy dn_gpb dnx vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* half-size dummy switches on vc
* driven from the pfd outputs against the switches, they take back the channel charge and gate feedthrough of each edge and halve the glitch on vc
xupdumn vc up_b vc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=2.61 as=2.61 pd=20.03 ps=20.03
xupdump vc up vc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=5.22 as=5.22 pd=38.03 ps=38.03
xdndumn vc dn_b vc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.29 pd=2.29 ps=2.29
xdndump vc dn vc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=0.58 as=0.58 pd=4.29 ps=4.29

* dummy node held at vc by a two-stage follower
* a folded cascode with complementary low-threshold pairs covers vc from 0.3 to 1.5 V at the slow corner and trims the output stage slowly
* the output stage answers each pulse at once, since the miller capacitor ties its gate to the dummy node and makes it a diode of about 2 mS there
* 10 uA from 68 fingers of the dac reference into the p bias diode, then 5 uA a finger of 10/2
xbiasn vbp iref vss vss sky130_fd_pr__nfet_01v8 w=68 l=4 nf=68 ad=9.86 as=9.86 pd=87.72 ps=87.72
xbiasp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtailp tailp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xtop1 top1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xtop2 top2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xfeedn vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xfeedc vcasn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdiodn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xtailn tailn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsinkc vcasp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* the cascode gate diodes run at four to five times the current density of their cascodes, which leaves about 0.1 V across the top sources and 0.2 V across the bottom mirror
xcasp vcasp vcasp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasn vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pairs of the first cut, which keep the gate area on vc beside the filter's 0.6 pF small
* the n pair sits in its own p-well tied to its tail, which removes its body effect at the top of the range
* 10 uA tails slew the output gate at 10 mV/ns through the miller capacitor, so the dummy node catches up with vc within a reference period after a 1 ns pulse
xinn top2 vc tailn tailn sky130_fd_pr__nfet_01v8_lvt w=24 l=1 nf=6 ad=3.48 as=3.48 pd=25.74 ps=25.74
xfbn top1 dummy tailn tailn sky130_fd_pr__nfet_01v8_lvt w=24 l=1 nf=6 ad=3.48 as=3.48 pd=25.74 ps=25.74
xinp bot2 vc tailp tailp sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=6 ad=6.96 as=6.96 pd=49.74 ps=49.74
xfbp bot1 dummy tailp tailp sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=6 ad=6.96 as=6.96 pd=49.74 ps=49.74
xcasp1 fold1 vcasp top1 vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xcasp2 fold2 vcasp top2 vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* l = 2 cascodes and l = 4 mirror hold the systematic offset near 0.15 mV where the p pair works alone
xcasn1 fold1 vcasn bot1 vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xcasn2 fold2 vcasn bot2 vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmirn1 bot1 fold1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmirn2 bot2 fold1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
* class a output of 160 uA, thirty-two fingers against the n bias diode's two
* l = 0.35 keeps the output gate near 0.85 V at the slow corner, inside the folded cascode's swing, with about 2 mS
xdrivep dummy fold2 vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
xdriven dummy vbn vss vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
* miller capacitor of 1 pF, bottom plate on the dummy node so the output gate carries no plate parasitic
xmiller0 fold2 dummy sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* 5 pF holds the dummy node through a one-sided pulse, four units of 25 x 25 since the kit's cell stops at 30 x 30
xhold0 dummy vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xhold1 dummy vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xhold2 dummy vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xhold3 dummy vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* drawn n+ diode of 0.45 x 0.45 in the p-well of the n input pair, cathode on vdd
* the junction of the p-well to the deep n-well itself comes from the extraction as capacitance
xtailwell tailn vdd sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8 rs_int=981

* drawn n+ diode of 0.45 x 0.45 in the p-well of the n mirror, cathode on vdd
* the junction of the p-well to the deep n-well itself comes from the extraction as capacitance
* rs_int is given because the kit's default assumes areas in square metres, and with areas in square microns it leaves a series resistance below a picoohm that breaks the current balance of the p-well
xpwell pwell vdd sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8 rs_int=981

.ends bowfin_pump
