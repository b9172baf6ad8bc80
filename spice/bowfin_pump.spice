* bowfin_pump

.subckt bowfin_pump up up_b dn dn_b iref trim0 trim1 trim2 trim3 trim4 trim5 vc nwell nwell_drive pwell pwell_drive vdd vss

* trim dac
* one finger of w = 1, l = 4 is 0.15 uA, an eighth of a trim step; the reference is 135 fingers rather than 128 to take out the gain of the n copy below, whose drain sits 0.2 V above its diode
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=135 l=4 nf=135 ad=39.15 as=39.15 pd=348.3 ps=348.3
* sixteen fingers always on, then binary legs of 1 to 32 fingers
xleg leg iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28
xleg0 leg0 iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg1 leg1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
xleg2 leg2 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=4 ad=1.16 as=1.16 pd=10.32 ps=10.32
xleg3 leg3 iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64
xleg4 leg4 iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28
xleg5 leg5 iref vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 nf=32 ad=9.28 as=9.28 pd=82.56 ps=82.56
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
xgatep vgp vgp vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=2 nf=16 ad=104.4 as=104.4 pd=729.28 ps=729.28
xcopyp vgn vgp vdd vdd sky130_fd_pr__pfet_01v8 w=360 l=2 nf=16 ad=104.4 as=104.4 pd=729.28 ps=729.28
xgaten vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=8 ad=46.4 as=46.4 pd=324.64 ps=324.64
* eight diodes of xgaten side by side, so icp into the p reference
xsink vcp vgn vss vss sky130_fd_pr__nfet_01v8 w=1280 l=2 nf=64 ad=371.2 as=371.2 pd=2597.12 ps=2597.12

* p reference, bulk driven, the n-well driven from the bottom device's drain
* bottom 2000/2 keeps 50 uA in weak inversion with a mismatch near 0.25%, and the 1000/1 cascode saturates in about 4 kT/q
xpref nwell_drive vgp vdd nwell sky130_fd_pr__pfet_01v8 w=2000 l=2 nf=80 ad=580 as=580 pd=4046.4 ps=4046.4
xprefc vcp vcp nwell_drive nwell sky130_fd_pr__pfet_01v8 w=1000 l=1 nf=40 ad=290 as=290 pd=2023.2 ps=2023.2

* p copy into the n reference
xpfeed pfeed vgp vdd nwell sky130_fd_pr__pfet_01v8 w=2000 l=2 nf=80 ad=580 as=580 pd=4046.4 ps=4046.4
xpfeedc vcn vcp pfeed nwell sky130_fd_pr__pfet_01v8 w=1000 l=1 nf=40 ad=290 as=290 pd=2023.2 ps=2023.2

* n reference, bulk driven in deep n-well, the p-well driven from the bottom device's drain
* same reasons as the p side, at about three times the mobility
xnref pwell_drive vgn vss pwell sky130_fd_pr__nfet_01v8 w=800 l=2 nf=32 ad=232 as=232 pd=1618.56 ps=1618.56
xnrefc vcn vcn pwell_drive pwell sky130_fd_pr__nfet_01v8 w=400 l=1 nf=16 ad=116 as=116 pd=809.28 ps=809.28

* up source, steered to vc or to the dummy node
* switch widths of 10 (p) and 22 (n) balance the charge of the up and dn switches over a reset pulse at vc = vdd/2
xup upb vgp vdd nwell sky130_fd_pr__pfet_01v8 w=2000 l=2 nf=80 ad=580 as=580 pd=4046.4 ps=4046.4
xupc upx vcp upb nwell sky130_fd_pr__pfet_01v8 w=1000 l=1 nf=40 ad=290 as=290 pd=2023.2 ps=2023.2
xupon vc up_b upx vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xupoff dummy up upx vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* dn sink, steered to vc or to the dummy node
xdn dnb vgn vss pwell sky130_fd_pr__nfet_01v8 w=800 l=2 nf=32 ad=232 as=232 pd=1618.56 ps=1618.56
xdnc dnx vcn dnb pwell sky130_fd_pr__nfet_01v8 w=400 l=1 nf=16 ad=116 as=116 pd=809.28 ps=809.28
xdnon vc dn dnx vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=2 ad=6.38 as=6.38 pd=45.16 ps=45.16
xdnoff dummy dn_b dnx vss sky130_fd_pr__nfet_01v8 w=22 l=0.15 nf=2 ad=6.38 as=6.38 pd=45.16 ps=45.16

* dummy node held at vc, so the steered nodes do not share charge with vc
* two five-transistor amplifiers with complementary low-threshold pairs and tied outputs cover vc from 0.3 to 1.5 V at the slow corner
* tails of 10 uA, 68 fingers of the dac reference
xtailn tailn iref vss vss sky130_fd_pr__nfet_01v8 w=68 l=4 nf=68 ad=19.72 as=19.72 pd=175.44 ps=175.44
xbiasn vbp iref vss vss sky130_fd_pr__nfet_01v8 w=68 l=4 nf=68 ad=19.72 as=19.72 pd=175.44 ps=175.44
xbiasp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xtailp tailp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* input pairs large for a small offset
xinn loadp vc tailn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xfbn dummy dummy tailn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xinp loadn vc tailp tailp sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xfbp dummy dummy tailp tailp sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
* low-threshold mirror loads in weak inversion, so their small drop leaves each input pair working up to 0.2 V from its far rail
xloadp loadp loadp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xloadpo dummy loadp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xloadn loadn loadn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xloadno dummy loadn vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
* 2 pF holds the dummy node through a one-sided pulse
xhold dummy vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* p-well to deep n-well, about 95 x 95 um around the n devices
* rs_int is given because the kit's default assumes areas in square metres, and with areas in square microns it leaves a series resistance below a picoohm that breaks the current balance of the p-well
xpwell pwell vdd sky130_fd_pr__diode_pw2nd_05v5 area=9000 perim=380 rs_int=981

.ends bowfin_pump
