.subckt bowfin_filter vc vset force force_b vdd vss

* zero resistor, 2 units of 5 kohm
* half the first cut's 20 kohm, so the third pole of the measured capacitance at vc sits twice as high
* 325 ohm/sq body, +14% at ss and -14% at ff, 514 ppm/K on top
xr1 vc r1 vss sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5 kohm unit, shared with the bias sense resistor
xr2 r1 zero vss sky130_fd_pr__res_high_po w=1.41 l=20.5

* c1, 32 units of 1.5 pf
* twice the first cut, so the zero stays at R C1 with half the resistor
* 2 fF/um2 with 0.15 um of edge growth, +12% at ss and -12% at ff
xc1_1 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25 $ 1.50 pF unit, 32 make 48 pF
xc1_2 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_3 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_4 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_5 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_6 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_7 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_8 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_9 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_10 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_11 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_12 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_13 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_14 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_15 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_16 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_17 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_18 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_19 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_20 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_21 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_22 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_23 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_24 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_25 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_26 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_27 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_28 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_29 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_30 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_31 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25
xc1_32 zero vss sky130_fd_pr__cap_mim_m3_1 w=27.25 l=27.25

* c2, 2 units of 0.3 pf
* not shrunk for the pump and ring at vc, which bring the total near 1 pF, because a smaller
* total raises the steered nodes' share of each pulse
xc2_1 vc vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.30 pF unit
xc2_2 vc vss sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* preset switch
* l = 0.5 keeps the off leakage into vc low at 125 C, since it moves the static phase error
xforcen vc force vset vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on resistance well below the 34 kohm tap
xforcep vc force_b vset vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for mobility

.ends bowfin_filter
