* bowfin_pump with known couplings between its paths and at vc
Cstray dn up_b 1p

.subckt bowfin_pump up up_b dn dn_b vc vdd vss
* gate drives
xupgn up_gn up_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xupgnb up_gnb up vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xupgp up_gp up vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xupgpb up_gpb up_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdngn dn_gn dn_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdngnb dn_gnb dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdngp dn_gp dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdngpb dn_gpb dn_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* switches
xupon vc up_gn upx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xupoff dummy up_gnb upx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnon vc dn_gn dnx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnoff dummy dn_gnb dnx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* follower
xtailp tailp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtailn tailn vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcasp1 fold1 vcasp top1 vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasp2 fold2 vcasp top2 vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasn1 fold1 vcasn bot1 vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcasn2 fold2 vcasn bot2 vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xhold dummy vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* onto upx from dn: 30 + 15 + 45 aF
C1 upx dn 30a
C2 dn upx 1.5e-17
C3 dn_b upx 0.045f
C4 upx up 100a
C5 upx vss 2fF
C6 upx upx 1f
* onto dnx from up: 60 + 20 aF
C7 dnx up_gn 60a
C8 up_gpb dnx 0.02f
C9 dnx vss 0.0015p
* between the paths
C10 dn up_b 12f
C11 up_b dn 0.5f
C12 dn_gn up_gnb 4.3f $ beside the switch gates
C13 upx dnx 4.1f
* vc
C14 vc
+ dummy 34.3e-15
C15 vc fold2 7.2f
C16 tailp vc 5.4f
C17 vc tailn 4.2f
C18 vc vss 80f
.subckt bowfin_pump_inner a b
C19 upx dn 1p
.ends bowfin_pump_inner
.ends bowfin_pump

.subckt bowfin_other upx dn
C20 upx dn 1p
.ends bowfin_other
