.subckt bowfin_bias_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, slow inputs
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static logic, slow inputs
.ends bowfin_bias_inv

.subckt bowfin_bias_nand a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, slow inputs
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, slow inputs
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bowfin_bias_nand

.subckt bowfin_bias_gate a b on on_b vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small switch, the ladder tap is 34 kohm
xp a on_b b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for mobility
.ends bowfin_bias_gate

.subckt bowfin_bias vsel0 vsel1 iref vset ibias vdd vss

* beta multiplier, about 4 uA
xmn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching
xmn2a vp vn src vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ k = 4, four units of xmn1
xmn2b vp vn src vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2c vp vn src vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2d vp vn src vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for mirror accuracy
xmp2 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs1 src rs1 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 20 kohm sets about 4 uA
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrs3 rs2 rs3 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrs4 rs3 vss vss sky130_fd_pr__res_high_po w=1.41 l=20.5

* start-up
* the pull-up is split into two l = 10 devices because the model of a single l = 20 pfet fails at ss
xsu1a pull vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.5 uA standing current
xsu1b kick vss pull vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu2 kick vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outruns the pull-up once vn is up
xsu3 vp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls vp low to start the core

* cascode gate
xcb1 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ puts vcp about 1.3 V below vdd
xcb2 vcp vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the core current

* reference divider, 16/33 of vdd
* the tap sits 3% below half to centre the corner spread of vdd / R (-20% at ss, +26% at ff) on 20 uA
xrd1 vdd rd1 vss sky130_fd_pr__res_high_po w=0.69 l=25.4 $ about 4 uA from vdd
xrd2 rd1 rd2 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd3 rd2 rd3 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd4 rd3 rd4 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd5 rd4 rd5 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd6 rd5 rd6 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd7 rd6 rd7 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd8 rd7 rd8 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd9 rd8 rd9 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd10 rd9 rd10 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd11 rd10 rd11 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd12 rd11 rd12 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd13 rd12 rd13 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd14 rd13 rd14 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd15 rd14 rd15 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd16 rd15 rd16 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd17 rd16 vref vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd18 vref rd18 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd19 rd18 rd19 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd20 rd19 rd20 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd21 rd20 rd21 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd22 rd21 rd22 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd23 rd22 rd23 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd24 rd23 rd24 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd25 rd24 rd25 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd26 rd25 rd26 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd27 rd26 rd27 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd28 rd27 rd28 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd29 rd28 rd29 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd30 rd29 rd30 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd31 rd30 rd31 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd32 rd31 rd32 vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xrd33 rd32 vss vss sky130_fd_pr__res_high_po w=0.69 l=25.4
xcd1 vref vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ splits the divider noise between rails
xcd2 vref vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* error amplifier
xota1 tail vn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1.7 uA tail
xota2 fold vr tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long lvt pair, low gm and headroom at 0.83 V
xota3 vg vref tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xota4 fold fold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long load for gain
xota5 vg fold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcc1 vdd vg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ compensation, 74 degrees of phase margin
xcc2 vdd vg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sense resistor, 45 kohm of the filter resistor's unit
xrr1 vr rr1 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ filter unit of 5 kohm
xrr2 rr1 rr2 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrr3 rr2 rr3 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrr4 rr3 rr4 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrr5 rr4 rr5 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrr6 rr5 rr6 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrr7 rr6 rr7 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrr8 rr7 rr8 vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrr9 rr8 vss vss sky130_fd_pr__res_high_po w=1.41 l=20.5

* output mirror
xm1 d1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ wide for headroom, l = 1 for matching
xm1c vr vcp d1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=3.48 as=2.32 pd=25.74 ps=17.16 $ short cascode, headroom to 1.2 V out
xm2 d2 vg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm2c iref vcp d2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=3.48 as=2.32 pd=25.74 ps=17.16
xm3 d3 vg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm3c ibias vcp d3 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4 ad=3.48 as=2.32 pd=25.74 ps=17.16

* ladder, 20 units of 7.5 kohm
xl1 vss lad1 vss sky130_fd_pr__res_high_po w=1.41 l=31.4 $ 12 uA ladder, 34 kohm at the taps
xl2 lad1 lad2 vss sky130_fd_pr__res_high_po w=1.41 l=31.4
xl3 lad2 lad3 vss sky130_fd_pr__res_high_po w=1.41 l=31.4
xl4 lad3 lad4 vss sky130_fd_pr__res_high_po w=1.41 l=31.4
xl5 lad4 lad5 vss sky130_fd_pr__res_high_po w=1.41 l=31.4
xl6 lad5 lad6 vss sky130_fd_pr__res_high_po w=1.41 l=31.4
xl7 lad6 lad7 vss sky130_fd_pr__res_high_po w=1.41 l=31.4
xl8 lad7 lad8 vss sky130_fd_pr__res_high_po w=1.41 l=31.4
xl9 lad8 lad9 vss sky130_fd_pr__res_high_po w=1.41 l=31.4
xl10 lad9 lad10 vss sky130_fd_pr__res_high_po w=1.41 l=31.4
xl11 lad10 lad11 vss sky130_fd_pr__res_high_po w=1.41 l=31.4
xl12 lad11 lad12 vss sky130_fd_pr__res_high_po w=1.41 l=31.4
xl13 lad12 lad13 vss sky130_fd_pr__res_high_po w=1.41 l=31.4
xl14 lad13 lad14 vss sky130_fd_pr__res_high_po w=1.41 l=31.4
xl15 lad14 lad15 vss sky130_fd_pr__res_high_po w=1.41 l=31.4
xl16 lad15 lad16 vss sky130_fd_pr__res_high_po w=1.41 l=31.4
xl17 lad16 lad17 vss sky130_fd_pr__res_high_po w=1.41 l=31.4
xl18 lad17 lad18 vss sky130_fd_pr__res_high_po w=1.41 l=31.4
xl19 lad18 lad19 vss sky130_fd_pr__res_high_po w=1.41 l=31.4
xl20 lad19 vdd vss sky130_fd_pr__res_high_po w=1.41 l=31.4

* tap select
xinv0 vsel0 vsel0_b vdd vss bowfin_bias_inv
xinv1 vsel1 vsel1_b vdd vss bowfin_bias_inv
xnlow vsel0 vsel1_b low_b vdd vss bowfin_bias_nand
xnhigh vsel1 vsel0_b high_b vdd vss bowfin_bias_nand
xnmid low_b high_b mid_b vdd vss bowfin_bias_nand
xinvl low_b low vdd vss bowfin_bias_inv
xinvh high_b high vdd vss bowfin_bias_inv
xinvm mid_b mid vdd vss bowfin_bias_inv
xglow lad7 vset low low_b vdd vss bowfin_bias_gate
xgmid lad10 vset mid mid_b vdd vss bowfin_bias_gate
xghigh lad13 vset high high_b vdd vss bowfin_bias_gate

.ends bowfin_bias
