Verification
============

signoff judges bowfin-pll in three configurations. signoff/bowfin.toml, of kind models, runs every bench of the loop at tt (1.8 V, 27 C), ss (1.71 V, 125 C, high R and C) and ff (1.89 V, -40 C, low R and C), with the mismatch runs at tt and the faults, and its benches simulate the merged extractions of the drawn pump and bias beside the schematics of the other blocks. signoff/pump.toml and signoff/bias.toml, of kind analog, check the drawn blocks alone with DRC, LVS and their extracted benches. The README's results table gives every row at every corner. This document keeps the detailed figures behind those rows, the runs that made them, and the CPU time of CI.

Charge bench at the lock point
------------------------------

The charge bench runs at the band, trim and lock point that the loop bench finds, with fb through the divider's own output stage and wire load as in the loop. Its held case holds vc at the pump's pin with 100 pF, and the slope, the turn-on and the reset pulse are read there (the Charge bench document).

The held case at the lock point (band 2, trim 22, 0.830 V at tt; band 0, trim 35, 1.033 V at ss; band 7, trim 17, 1.029 V at ff), from the CI run of revision cf6c4fa: the charge of the last cycle at each offset, and the up less dn width at the pump's pins. Icp is 46.2, 49.2 and 50.4 uA, so 20 ps is 0.92 to 1.01 fC.

.. list-table::
   :header-rows: 1

   * - fb offset (ps)
     - Charge tt (fC)
     - Charge ss (fC)
     - Charge ff (fC)
     - Width difference tt (ps)
     - ss (ps)
     - ff (ps)
   * - -1000
     - -47.4
     - -49.3
     - -51.1
     - -1000
     - -999
     - -1010
   * - -100
     - -6.09
     - -4.79
     - -6.63
     - -105
     - -99.4
     - -110
   * - -80
     - -5.33
     - -3.84
     - -5.55
     - -84.0
     - -78.8
     - -91.3
   * - -60
     - -4.40
     - -2.77
     - -4.60
     - -63.5
     - -57.5
     - -71.2
   * - -40
     - -3.33
     - -1.65
     - -3.30
     - -41.1
     - -35.6
     - -49.4
   * - -20
     - -2.07
     - -0.489
     - -1.33
     - -18.4
     - -12.1
     - -25.0
   * - 0
     - -0.856
     - 0.728
     - 0.400
     - 4.69
     - 10.8
     - -2.37
   * - +20
     - 0.238
     - 2.13
     - 1.85
     - 26.2
     - 32.9
     - 18.0
   * - +40
     - 1.19
     - 3.49
     - 2.72
     - 45.2
     - 53.3
     - 36.2
   * - +60
     - 2.03
     - 4.74
     - 3.39
     - 64.1
     - 72.5
     - 55.6
   * - +80
     - 2.87
     - 5.92
     - 4.19
     - 83.0
     - 91.5
     - 75.0
   * - +100
     - 3.79
     - 7.03
     - 5.19
     - 103
     - 111
     - 95.5
   * - +1000
     - 46.0
     - 51.4
     - 50.7
     - 1000
     - 1010
     - 995


The slopes of the ten intervals from -100 to +100 ps at the lock point run from 38.2 to 62.7 uA at tt, 47.7 to 70.3 uA at ss and 33.2 to 98.1 uA at ff. With vc held, the charge at zero offset over vc 0.3, 0.6, 0.9, 1.2 and 1.5 V is 0.155, -0.303, -0.251, -0.264 and -0.464 fC at tt, 2.39, 1.05, -0.569, 1.12 and 1.57 fC at ss, and -2.55, -2.29, -1.75, -0.544 and -2.17 fC at ff, so it still changes sign over vc at ss and ff. The width difference follows the offset within 9.0 to 10.3 ps over the sweep (width_err_ps), not the 2 ps that the architecture asks for. The failure note "Pump charge slope steep near zero offset on the drawn pump" traces the excess to the steered node's recovery through its switch and to the drawing's couplings between signal nets, from development runs at ss and 0.9 V: with every such capacitance moved to vss the slope error there fell from 53.6% to 23.4% and the width error from 10.1 to 3.8 ps, and the schematic pump gives 13.3% and 3.7 ps. The turn-on, read in the held case's 1 ns cycles against each path's DC current, is 43 to 131 ps over vc and corners; on the filter it had read 1054 to 1176 ps, because the leading steered node follows vc's ramp on C2 and keeps part of the current (design review DR25).
Loop runs
---------

The whole transistor loop on the extracted pump and bias, with the schematic ring, divider, PFD, filter and buffers, from ``make loop-whole`` at revision c808c42 (``tclsh scripts/loop.tcl --whole``), with the filter of 10 kohm and 48 pF and CAL_NUMERATOR at 12200. The three runs shared the machine with a CI run and other simulations, so their CPU is higher than alone. The windows at tt and ff were accepted as settled. At ss a constant of -18.10 ps plus one exponential fitted to the last microsecond left 6.12 ps to go, so spe_ps and the figures read from it were refused there (pending loop_late_drift). The runs of revision 1f028ad, before the filter's change, gave lock_error_ps of 13.5, 18.5 and 6.85 and spe_ps of 13.47, 18.48 and 6.74.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band, trim, vc at the start
     - 2, 39, 0.830 V
     - 0, 57, 1.033 V
     - 7, 31, 1.029 V
   * - lock_error_ps
     - 13.94
     - 12.44
     - 7.39
   * - spe_ps
     - 13.92
     - refused, not settled
     - 7.32
   * - long case's final charge over the gain near lock, charge_offset_ps (beside spe_ps)
     - -13.7
     - 10.8
     - 7.48
   * - settled phase error times Icp, spe_icp_fc
     - -1.187
     - 
     - 0.837
   * - charge_agreement_pct
     - 1.57
     - 
     - 2.04
   * - agreement_pct
     - 4.53
     - 5.13
     - 4.04
   * - the ring's lag behind vc, ring_tau_ns
     - 9.65
     - 12.69
     - 6.93
   * - capacitance at vc, vc_capacitance_pf
     - 1.010
     - 1.101
     - 0.934
   * - gain near lock, gain_near_lock_ua
     - 85.3
     - 94.9
     - 114.3
   * - free-running offset before closing (ppm)
     - -344
     - 715
     - -135
   * - run length chosen before running, run_us
     - 2.29
     - 3.10
     - 1.70
   * - time points expected from the open run, and the budget
     - 195,295 of 75,968
     - 260,965 of 83,233
     - 157,549 of 70,838
   * - ngspice CPU of the transistor loop (s), time points
     - 2959, 194,966
     - 3485, 260,515
     - 2612, 157,079
   * - loop bench CPU (s)
     - 3066
     - 3560
     - 2835


The split at every corner, from the CI run of revision c808c42 (the loop bench ``tclsh scripts/loop.tcl --corner C`` under signoff, on the merged extractions of the pump and bias), beside the whole loop above. The settling run's figures have the ring and divider from the behavioural deck, fitted at the corner through the lock point's frequency and local slope and following vc through the ring's lag measured by the same bench, and every other block on transistors; the cycles' figures are on transistors alone. Each row names its run. At ss the settling run settled at 11.19 ps, within 3.8% of the long case's charge, while the whole loop was still drifting past 12 ps at its end. The drift of pending loop_late_drift is absent from the settling run, whose ring, ring bias and divider are behavioural.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run of the split
     - Whole loop, tt, ss, ff
   * - lock_error_ps
     - 14.88
     - 11.19
     - 7.32
     - settling
     - 13.94, 12.44, 7.39
   * - spe_ps
     - 14.63
     - 11.19
     - 7.23
     - settling
     - 13.92, refused at ss, 7.32
   * - charge_agreement_pct
     - 6.75
     - 3.76
     - 3.31
     - settling
     - 1.57, refused at ss, 2.04
   * - agreement_pct (the behavioural ring and the model both follow the measured lag)
     - 3.99
     - 4.25
     - 3.95
     - settling
     - 4.53, 5.13, 4.04
   * - spur_dbc, over ten reference cycles
     - -78.8
     - -84.3
     - -100.2
     - cycles
     - -88.9, -86.8, -92.0
   * - power_mw
     - 8.03
     - 6.77
     - 10.29
     - cycles
     - 8.03 at tt
   * - cycles_count_errors in 18 whole fb periods
     - 0
     - 0
     - 0
     - cycles and stepped
     -
   * - cycles_correction_pct of a 500 ps step
     - 78.7
     - 71.6
     - 81.2
     - stepped against cycles
     -
   * - cycles_lock_error_ps, the cycles' largest error
     - 21.96
     - 8.99
     - 8.58
     - cycles
     -
   * - settling run CPU (s), time points
     - 668, 200,078
     - 786, 267,367
     - 456, 150,966
     -
     -
   * - cycles CPU (s), time points
     - 173, 16,896
     - 184, 16,896
     - 202, 18,098
     -
     -
   * - loop bench CPU (s)
     - 1400
     - 1493
     - 1363
     -
     - 3066, 3560, 2835


The cycles start from the settling run's node voltages, with the ring, its bias and divider prepared at the settled vc and cut where fb's next edge falls as in the settling run. The prepared ring ran 244 ppm slow at tt and 96 ppm slow at ss there, since the behavioural ring is fitted to ring runs that settle for 20 ns, so the steady cycles open 2.5 ps from the settled error and drift by up to 7.6 ps at tt before the loop pulls them back. The stepped cycles' difference from the steady ones leaves that drift out of the correction, but the spur over the ten cycles keeps it, which is why the split's spur at tt reads -76.7 dBc against -88.3 dBc for the whole loop; both meet the row and its stretch goal. The settling run first settled 7 ps from the whole loop, because the behavioural deck's top had none of the loop's wire loads (failure note "Split's settling run without the loop's wire loads").

The model's phase step carries the ring's lag behind vc, the whole capacitance at vc and the pump's gain near lock, each measured by the loop bench, and doc/loop_step_tt.png, doc/loop_step_ss.png and doc/loop_step_ff.png draw both steps (scripts/loop_step_png.py, from ``make loop-whole`` at revision c808c42). The failure note "Model's phase step ahead of the transistor loop" gives the cause of the first two terms.

The model's figures on the loop as built, from the CI run of revision c808c42, are in the Phase-domain model document (section Figures). Other figures of the CI run of revision 906f48f, before the filter's change (the model's from its gain part at every corner and its noise part at ss, where the jitter row is judged):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run
     - Source
   * - pump current at trim 24, icp_ua
     - 49.9
     - 50.5
     - 49.7
     - CI run of 906f48f
     - extracted pump
   * - leakage into vc with UP and DN off, leak_na
     - 0.0090
     - 0.46
     - 0.0097
     - CI run of 906f48f
     - extracted pump
   * - band, trim and lock-point vc of the loop and charge benches
     - 2, 22, 0.830 V
     - 0, 35, 1.033 V
     - 7, 17, 1.029 V
     - CI run of 906f48f
     - the logic's search on short ring runs
   * - pump's fitted time constant, tau_ns
     - 4.78
     - 18.2
     - 3.43
     - CI run of 906f48f
     - extracted pump and bias
   * - trim at N = 5, 6, 7, 8
     - 21, 20, 24, 22
     - 30, 30, 33, 35
     - 14, 15, 16, 17
     - CI run of 906f48f
     - model
   * - band at N = 5, 6, 7, 8
     - 8, 5, 4, 2
     - 4, 2, 1, 0
     - 15, 12, 9, 7
     - CI run of 906f48f
     - model
   * - lock_time_us
     - 2.35
     - 3.12
     - 1.65
     - CI run of 906f48f
     - model
   * - spur_dbc estimate
     -
     - -71.1
     -
     - CI run of 906f48f
     - model
   * - slowest closed-loop time constant, tau_slow_us
     - 0.423
     - 0.583
     - 0.290
     - CI run of 906f48f
     - model
   * - jitter of the ring's bias, ring, pump, resistor (ps, estimate)
     -
     - 8.86, 1.60, 0.54, 0.41
     -
     - CI run of 906f48f
     - model
   * - synthesised cells on sky130_fd_sc_hd, unplaced
     - 1833
     -
     -
     - make rtl at b2764bf
     - yosys
   * - routed logic: cells without taps and fill, their area, die
     - 2099, 24137 um2, 230.7 x 230.7 um
     -
     -
     - make flow at b2764bf
     - OpenROAD flow


The pump bench runs at trim 24, with mismatch_pct and junction_ua taken over vc 0.3 to 1.5 V and icp_ua at vdd/2, and its 30 mismatch samples at tt. The charge bench runs at the band, trim and lock point that the loop bench finds, and its short cases over vc 0.3 to 1.5 V. The model finds its lock points with short ring runs that follow the logic's band search and calibration, as the loop and charge benches do, so it picks the same band and trim at N = 8 as they do at every corner. The jitter estimates at tt and ff are no longer run in CI (``make noise CORNER=C`` gives them). The CI run of revision 7ed1064 gave 11.4 and 10.5 ps there.

The jitter is an estimate from the ring's impulse sensitivity function and from .noise of the devices at their bias points, with the reference taken as an ideal clock with real edges. ngspice's devices are silent in transient, so no figure here is measured random jitter. spur_dbc of the loop is the 100 MHz component of the phase of clk0's rising edges over the last 20 reference cycles. The ring's off bank plates are held through a resistor per bit, so the ring no longer creeps after start (failure note "Ring frequency creeping after start"), and the loop's windows are accepted as settled at every corner. The ring and its taps draw 4.4 mW at 802 MHz at tt (a development run of the clock generator in band 2 at vc = 0.9 V), over the 3 mW share of the power budget, although the loop's power row is met.

The crossings of the specification's ranges were run once with ``make crossings`` at revision bea0920, on the extractions of the pump and bias. The pump, vco, phases, bias start-up and ring start-up benches meet their rows at all four crossings. The charge bench's short cases miss the net charge, slope, turn-on and reset margin at every crossing, as at the corners, and the reset pulse is full swing and at most 250 ps at all four, as the Crossings document records.

Band held over the supply
-------------------------

The supply bench (``tclsh scripts/loop.tcl --stage supply``, or ``make supply CORNER=C``) runs the logic's band search for N = 5 to 8 on short ring runs at 1.71, 1.8 and 1.89 V, each at the corner's process, temperature and passives, and then runs every band found at each of the three supplies at vc = 0.3 and 1.5 V. Its circuit is the vco bench's, the clock generator with the extracted bias and a diode like the pump's reference on iref. The search's runs settle for 2 ns after the kick and time four cycles, as the model bench's do, while the ends of the held bands settle for 20 ns, since 2 ns left band 4 at 1.5 V on 1.71 V at tt 0.28% fast. A case's margin is the smaller of f(1.5 V) / (N x 100 MHz) - 1 and 1 - f(0.3 V) / (N x 100 MHz), and supply_band_margin is the least over N and every pair of search and held supplies, equal supplies included. The three supplies' searches run side by side, and then the held bands' runs at vc = 0.3 V and at 1.5 V at each supply, six decks side by side (``spice::beside``, section Verification time).

The table gives the band found and the margin of each case, from ``make supply`` at tt, ss and ff at a revision that did not land, whose supply stage and circuits are those of revision ede26d0, on the schematic ring, buffers and divider with the extracted bias (1561, 1264 and 2111 s of CPU); at ff the stage with its supplies side by side, outside signoff, gives the same bands and margins to two decimals. Every band holds its target at the supply where it was found, and every miss is a band held at another supply, the worst at the other end of the range.

.. list-table::
   :header-rows: 1

   * - Corner
     - N
     - Band found at 1.71, 1.8 and 1.89 V
     - Found at 1.71 V, held at 1.71, 1.8 and 1.89 V (%)
     - Found at 1.8 V, held at the same (%)
     - Found at 1.89 V, held at the same (%)
   * - tt
     - 5
     - 7, 8, 9
     - 8.57, 3.02, -1.87
     - 2.14, 9.26, 5.71
     - -3.58, 3.15, 9.16
   * - tt
     - 6
     - 4, 5, 6
     - 4.35, -1.43, -6.51
     - 6.32, 6.21, 1.50
     - -1.87, 4.92, 9.22
   * - tt
     - 7
     - 3, 4, 4
     - 8.78, 3.63, -1.18
     - -1.61, 5.15, 8.70
     - -1.61, 5.15, 8.70
   * - tt
     - 8
     - 2, 2, 3
     - 4.31, 7.34, 2.71
     - 4.31, 7.34, 2.71
     - -4.82, 1.69, 7.50
   * - ss
     - 5
     - 4, 4, 5
     - 6.11, 5.47, 1.00
     - 6.11, 5.47, 1.00
     - -2.41, 3.69, 9.10
   * - ss
     - 6
     - 2, 3, 3
     - 7.23, 2.04, -2.62
     - -1.24, 4.92, 7.60
     - -1.24, 4.92, 7.60
   * - ss
     - 7
     - 1, 1, 2
     - 6.44, 4.11, -0.44
     - 6.44, 4.11, -0.44
     - -6.31, -0.49, 4.78
   * - ss
     - 8
     - 0, 0, 1
     - 5.57, 4.26, -0.30
     - 5.57, 4.26, -0.30
     - -6.86, -1.09, 4.13
   * - ff
     - 5
     - 13, 14, 15
     - 10.13, 4.51, -0.34
     - 5.29, 8.95, 4.31
     - 1.17, 8.53, 8.09
   * - ff
     - 6
     - 9, 10, 12
     - 7.89, 2.16, -2.79
     - 6.42, 7.68, 3.00
     - -3.96, 2.98, 9.10
   * - ff
     - 7
     - 7, 8, 9
     - 9.26, 4.88, 0.08
     - 1.87, 9.16, 6.97
     - -3.43, 3.50, 9.59
   * - ff
     - 8
     - 5, 6, 7
     - 9.27, 4.57, -0.21
     - 1.58, 8.79, 6.99
     - -4.40, 2.42, 8.40

Layout
------

The pump and the bias are drawn by layout/bowfin_pump.tcl and layout/bowfin_bias.tcl, and judged by signoff in their own configurations, signoff/pump.toml and signoff/bias.toml, which hold the pump alone with a 20 uA reference from the bench, and the bias into a diode equal to the pump's reference. The benches of those configurations simulate the extraction with wiring capacitance (parasitics "c"), in which the alike fingers of each device are merged into one device with m and mult (scripts/merge_fingers.tcl), so that the kit's mismatch draws the spread of all its fingers. The merged netlist is what signoff's lvs matches and its spec benches simulate. A short case of the charge bench at tt took 108 s on it against about 600 s on the 967 transistors of the flat extraction, and the pump bench gives the same nominal figures on both (mismatch 1.3833% at ss).

The logic is placed and routed by the stock OpenROAD flow (``make flow``), and doc/layout_logic.png shows the routed block of revision b2764bf.

The pump's figures below are from ``make layout`` (signoff's drc, lvs and pex) and ``signoff sim signoff/pump.toml pump --corner C -j 1`` (with 30 samples at each corner) at revision bea0920, whose drawing is that of the two-stage follower (d8ad8d8), and the bias's from ``signoff sim signoff/bias.toml bias -j 3`` at revision 9f99a19, whose drawing is unchanged.

.. list-table::
   :header-rows: 1

   * - Block
     - Area (um2)
     - Size (um)
     - DRC
     - LVS
   * - bowfin_pump
     - 144,200
     - 248.8 x 579.6
     - 0 errors
     - match
   * - bowfin_bias
     - 7,136
     - 106.7 x 66.9
     - 0 errors
     - match


.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Run
     - Source
     - Status
   * - pump_mismatch, mismatch_pct
     - at most 2%
     - 0.467
     - 0.972
     - 0.492
     - CI run of 906f48f
     - extracted pump
     - met
   * - pump_mismatch_mc, mismatch_pct
     - at most 2%
     - 1.065 worst of 30
     -
     -
     - CI run of 906f48f
     - extracted pump
     - met
   * - pump_junction, junction_ua
     - at most 1 uA
     - 0.00082
     - 0.080
     - 0.00070
     - CI run of 906f48f
     - extracted pump
     - met
   * - bias_current, iref_ua
     - 14 to 26 uA
     - 19.44
     - 15.45
     - 24.42
     - signoff sim of revision 9f99a19
     - extracted bias
     - met


The pump's dummy follower is a folded cascode with complementary low-threshold input pairs, which drives a class A output stage with a 1 pF Miller capacitor into 5 pF of hold capacitance, and its up switches' p halves are twice as wide as before. The mismatch at ss fell from 1.383% (worst of 30, 1.958%) on the first drawing to 0.972% (1.400%), because the wider switches leave the up cascode more headroom at 1.5 V, so the margin of pump_mismatch_mc at ss is 0.60 points. No mirror area was added. The pump draws 370 to 389 uA from vdd, against about 185 uA before, and the PFD 259 to 302 uW at 100 MHz (development runs of its deck on the extracted pump). On the redrawn pump the extracted capacitance of the up steered node is 144 to 217 fF over vc and the corners (472 fF at ss and 1.5 V, where the up cascode leaves saturation) and that of the dn node 71 to 134 fF, both read as the node's capacitance at 1 GHz in development runs of the pin harness, and each PFD input carries 29.0 to 35.5 fF. The failure notes "Pump inputs and switch gates loaded by their routes" and "Pump well diodes had nothing to match in the layout" describe the first drawing. ``make layout`` draws both blocks, judges them and writes doc/layout_pump.png and doc/layout_bias.png through KLayout (scripts/layout_png.py).

Every pump bench also prints the couplings of the pump netlist that it simulates, from ``python3 -m measure couplings``. It sums the netlist's capacitors inside bowfin_pump over each pair of nets and prints them in aF, with the pair of each largest one on a comment line. On the schematic, which holds no capacitor, every figure is 0 once the nets are found. The merged extraction of the committed drawing (``make layout`` at revision 0c17c9e) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - Coupling
     - Value (fF)
     - Budget (fF)
   * - coupling_up_dn_af
     - largest between a net of the UP path and one of the DN path (up_b to dn)
     - 11.98
     - at most 0.5
   * - coupling_upx_from_dn_af, coupling_dnx_from_up_af
     - one path's full-swing nets onto the other's steered node
     - 0.124, 0.101
     - at most 0.2 each
   * - coupling_vc_dummy_af
     - vc to the dummy node
     - 34.3
     -
   * - coupling_vc_follower_af
     - largest of vc to the follower's internal nodes (fold2)
     - 7.23
     -
   * - capacitance_upx_af, capacitance_dnx_af
     - every capacitor on each steered node
     - 61.6, 25.4
     -

The budgets are those of the architecture (section Pump headroom and switching), and no row judges them yet, because the drawing that meets them is not committed (failure note "Pump paths coupled through the drawing").

Verification time
-----------------

Every run of the project is bounded by what it simulates, and signoff's bench minutes, four times the most CPU that a run of the bench took in the CI run, are the only wall clock. .ci/run prints scripts/cpu_table.py's tables of every run's time, each bench's from its own bench_cpu_seconds (bench_path_cpu_seconds, the CPU of its longest chain of runs, where its runs go side by side) or from ngspice's elapsed time of a deck, of each group of runs and of the stages' wall and CPU time.

The estimate replays signoff's schedule with every run 2.2 times as long as it took here, the slowest that review machines have run the same decks, against CI's 7200 s. The spec stage's runs start in signoff's order on the configuration's -j workers, each on the first worker to fall free. Signoff starts the runs in the order of the rows, which the locked limits file sets ahead of the project's own rows, so the order of the [[bench]] entries does not change the schedule. The faults stage starts when the last spec run ends, and each fault reruns its row's bench at that row's corners on its own share of the workers, -j divided by the number of faults. The whole run is the layout stage's wall time and then the longer of that schedule and the side path, which is the CPU time of make test and the drawn blocks' configurations on their one core, all scaled by 2.2. The table names the stage and the run that end last. It fails when a run folder is not in signoff's order, when a run of the order has no folder or when a log has no readable time. The replay gives a bench whose runs go side by side one worker for the length of its longest chain, so it leaves out the other cores that its chains take meanwhile. The schedule leaves out signoff's drc, lvs and pex and a fault's patch and build, so the measured wall time at 2.2 times is printed beside the estimate.

The CI run of revision 906f48f, one ``bash .ci/run`` on a fresh clone with an empty HOME and CI=true on this 8-core machine, exited 0 after 5053 s of wall time. The table below gives its seconds of CPU a run. This machine ran the transistor loop at 10.8, 9.8 and 11.5 ms of CPU a time point at tt, ss and ff, against 8.3, 8.0 and 9.0 ms in the loop runs of revision 1f028ad, whose decks and time points were the same. The bench minutes are still four times the largest CPU of the runs of revision 1f028ad, six at a time on that machine (the loop bench 2731 s at ss, the model bench 1527 s at ff, the charge bench 1120 s).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Samples at tt
     - Source
   * - loop
     - 2805
     - 3235
     - 2526
     -
     - bench CPU
   * - charge
     - 1109
     - 1077
     - 1164
     -
     - bench CPU
   * - model (gain part at every corner, noise part at ss)
     - 378
     - 799
     - 493
     -
     - bench CPU
   * - vco
     - 332
     - 315
     - 388
     -
     - ngspice elapsed
   * - phases
     - 161
     - 169
     - 169
     - 20, at most 203
     - ngspice elapsed
   * - pump
     - 25
     - 21
     - 29
     - 30, at most 33
     - ngspice elapsed
   * - rtl
     - 29
     -
     -
     -
     - bench CPU
   * - fault ring_degeneration_shorted (model)
     - 440
     - 777
     - 419
     -
     - bench CPU
   * - fault clockgen_tap_dropped (phases)
     - 135
     - 115
     - 153
     -
     - ngspice elapsed
   * - fault calibration_counts_n_twice (rtl)
     - 35
     -
     -
     -
     - bench CPU


.. list-table::
   :header-rows: 1

   * - Stage
     - Wall (s)
     - CPU (s)
   * - make layout
     - 54
     - 88
   * - make test, then signoff on bias.toml and pump.toml, on one core
     - 1502
     - 1215
   * - signoff run signoff/bowfin.toml -j 7
     - 4995
     - 21289
   * - of which spec
     - 4117
     -
   * - of which faults
     - 877
     -


The critical path is make layout and then signoff/bowfin.toml. Its spec stage ends with the loop at ss (3235 s of CPU), which starts after the vco, pump and phases runs, since signoff starts runs in the order of the rows. The faults stage took 877 s, against 1402 s in the CI run of revision 8463ce1 and 2853 s in a review's run of revision 7ed1064, because the model bench no longer runs every band's tuning curve and runs its noise part at ss alone. The table's schedule gives 10,658 s at 2.2 times the CPU, and the measured wall time gives 11,107 s, both over CI's 7200 s (pending ci_time). The loop bench at ss alone would take 7117 s at 2.2 times, so no order of the runs fits it whole.

The model bench runs in two parts, a gain part that simulates only the points the model reads and a noise part at N = 8, and every band's tuning curve is run by ``make model`` alone. At ff, one run at a time on this machine (``tclsh scripts/loop.tcl --stage model --corner ff`` on the extracted pump and bias), the bench took 1810 s of CPU at revision 7ed1064 and 1018 s at revision 3ef363b, 510 s in the gain part and 508 s in the noise part. The Phase-domain model document (section Split of the bench) compares their figures.

The extraction costs the loop nothing in time points and almost nothing in CPU. At tt, revision aba6fc3, the transistor loop took 1399 s for 196,428 time points on the extracted pump and bias, and 1405 s for 196,431 points with the same deck on their schematics, 1.00 times the CPU a simulated microsecond against the target of 1.5. In both, 97.5% of the steps are at the largest step of 12.5 ps (100 a cycle of the output), the smallest is 0.125 ps, and the shorter steps fall at the reference source's two breakpoints, 1.5 and 6.5 ns into each period.

The loop bench decides the split before running, from figures that do not depend on the machine. The budget is 30 minutes of CPU on a machine 2.2 times slower than this one, at the CPU a time point of the transistor loop in the CI run of revision 906f48f, 10.77, 9.83 and 11.55 ms at tt, ss and ff, or 75,970, 83,233 and 70,838 points. The whole loop takes at least one time point a 12.5 ps step over its run, 185,003, 248,801 and 131,394 points for the run lengths of that CI run, so every corner takes the split without an open run on transistors; where that floor is within the budget, the open run with enable low (120 ns) gives the time points a simulated microsecond, which times the run gives the expected points. A run over 4 us takes the split too, and ``make loop-whole`` runs the whole loop whatever its length.

The split at ss took 1760 s of CPU in the loop run of revision fda9d2f, which shared this machine with make test, against 3235 s for the whole loop bench in the CI run of revision 906f48f: the settling run 871 s for 266,710 time points, the prepared ring's two runs about a minute of wall time (they printed no CPU time at that revision) and the two cycle runs 208 s for 16,896 points, the rest the lock point's ring runs, the model at the lock point and the pump's long case. A settling run at 50 steps a cycle of the output took 548 s for 148,694 points (loop run of revision 5bb1f35) but settled 1.3 ps further from the whole loop, so the split keeps the loop's 100 steps (failure note "Split's settling run without the loop's wire loads"). Three more cuts give the same figures from fewer time points. The phases bench takes its neighbour bands' frequencies from its band search, whose runs end at 13 ns, which time two cycles of any band down to 500 MHz: its signoff sim at tt took 15,087 time points against 20,445 in the CI run of revision 906f48f, with the same band, vc and spacing error. The charge bench no longer runs the local slope, which none of its figures reads. The calibration chord's high end and the slope's runs are sized for 0.95 of their frequency in place of 0.8.

The CI run of revision 1ad4e95, which brought the split and these cuts, exited 0 after 3854 s of wall time against 5053 s for revision 906f48f, and its CPU table gave 8377 s at 2.2 times. Two more cuts followed. The phases bench makes each secant run of the lock point its settled record (24 ns, the last 15 ns saved at 5 ps) and keeps the run that ends the secant, so it no longer reruns the ring at the vc it found: ``signoff sim`` of the phases bench at tt took 12,675 time points against 15,087, with the same band, a vc 0.01 mV apart and spacing_err_ps 1.34286 against 1.34254. charge_final lists its corners longest first (ff, tt, ss), so that signoff starts the charge bench's longest run first. The CI run of revision 388f40c, with both, gave 7860 s at 2.2 times; it failed its test stage only on the CPU table's test of the run order, which the next revision mends, and the machine ran the unchanged vco decks at 457, 394 and 569 s of CPU at tt, ss and ff against 321, 327 and 377 s in the run below, so the estimate moves by several hundred seconds with the machine's speed from day to day.

The charge bench then gained its held case (six vc a corner, 531 to 627 s of CPU) and its short cases lost the plus and minus 40 ps cycles (41 cycles against 51). The CI run of revision cf6c4fa, one ``bash .ci/run`` on a fresh clone with an empty HOME and CI=true on this machine, exited 0 after 3388 s of wall time. Its CPU table gives 7372 s at 2.2 times (7442 s from its wall time), 172 s over CI's 7200 s (pending ci_time). The spec stage ends with the charge bench at ss (1424 s of CPU), and the faults stage with the ring fault's model runs at tt and ff on one pair of workers (458 and 450 s).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Samples at tt
     - Source
   * - loop (the split)
     - 1260
     - 1331
     - 1197
     -
     - bench CPU
   * - charge (lock point, short, held, long)
     - 1534 (149, 581, 577, 208)
     - 1424 (160, 525, 531, 191)
     - 1610 (178, 570, 627, 215)
     -
     - bench CPU
   * - model (gain part at every corner, noise part at ss)
     - 362
     - 752
     - 461
     -
     - bench CPU
   * - vco
     - 321
     - 327
     - 377
     -
     - ngspice elapsed
   * - phases
     - 81
     - 116
     - 82
     - 20, at most 100
     - ngspice elapsed
   * - pump
     - 23
     - 20
     - 34
     - 30, at most 24
     - ngspice elapsed
   * - rtl
     - 32
     -
     -
     -
     - bench CPU
   * - fault ring_degeneration_shorted (model)
     - 458
     - 855
     - 450
     -
     - bench CPU
   * - fault clockgen_tap_dropped (phases)
     - 78
     - 74
     - 100
     -
     - ngspice elapsed
   * - fault calibration_counts_n_twice (rtl)
     - 38
     -
     -
     -
     - bench CPU


.. list-table::
   :header-rows: 1

   * - Stage
     - Wall (s)
     - CPU (s)
   * - make layout
     - 50
     - 86
   * - make test, then signoff on bias.toml and pump.toml, on one core
     - 1253
     - 1307
   * - signoff run signoff/bowfin.toml -j 7
     - 3333
     - 16,670


The logic's flow bench came next (the Control logic document, section Timing). The CI run of revision c2a8aff, one ``bash .ci/run`` on a fresh clone with an empty HOME and CI=true on this machine, exited 0 after 3824 s of wall time, and its CPU table gives 8250 s at 2.2 times against 7200 s. The flow bench took 643 s of CPU on one worker, and signoff starts it after the rtl bench and before the charge runs. In the table's schedule the spec stage ends at 6310 s (at 2.2 times) with the charge bench at ss, and the faults stage ends at 8101 s with the ring fault's model run at ff. The charge bench took 1634, 1499 and 1649 s of CPU at tt, ss and ff, against 1534, 1424 and 1610 s in the CI run of revision cf6c4fa on the same decks, and the loop bench 1455, 1453 and 1322 s against 1260, 1331 and 1197 s. signoff run signoff/bowfin.toml took 3736 s of wall and 19,312 s of CPU, and make test with the drawn blocks' configurations 1503 s of wall on one core.

Attempts that did not fit and were not kept: the charge bench at a 12.5 ps step (162 s less CPU at ff, but the short cases' charges moved by up to 0.067 fC and the gains by up to 2.6 uA); its lock point from the model's 2 ns, four-cycle runs (87 s less at ff, but vc_lock 5.4 mV lower and final_fc 15% lower); the calibration chord settled for less than 20 ns (the chord 54 to 286 ppm above its settled value at 20 ns, and an exponential fitted to earlier windows missed by 200 to 500 ppm); ngspice's ngbehavior=a in place of hsa (the same ring run within 8 fs, its analysis about 15% faster but its set-up longer); and the short cases' warm-up cut from 10 to 5 cycles (at ss and 1.5 V the charge still rose at the ninth cycle). Splitting the charge bench in two, or listing its rows first, made the replayed schedule longer. The critical path is the charge bench, which comes last because the locked rows come first, and then the ring fault's reruns of the model bench on two workers; cutting it further needs the jitter row to read a noise bench of its own (pending noise_bench) or a ring bias with a shorter lag (pending review_ring_bias), which would shorten the chord's 20 ns settle.

The CI run of revision 2e5ba02, one ``bash .ci/run`` on a fresh clone with an empty HOME and CI=true on this machine, exited 0 after 3794 s of wall time, with the same decks as revision c2a8aff. Its CPU table gives 8230 s at 2.2 times against 7200 s (pending ci_time). In the table's schedule the spec stage of signoff/bowfin.toml ends at 5974 s with the charge bench at ss, and the faults stage at 8088 s with the ring fault's model run at ff. The measured wall time of the layout and the longest path beside it, 3790 s, gives 8337 s at 2.2 times.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Source
   * - loop (the split)
     - 1431
     - 1507
     - 1362
     - bench CPU
   * - charge
     - 1593
     - 1463
     - 1655
     - bench CPU
   * - model (gain part at every corner, noise part at ss)
     - 461
     - 861
     - 536
     - bench CPU
   * - vco
     - 343
     - 316
     - 412
     - ngspice elapsed
   * - phases
     - 79
     - 124
     - 90
     - ngspice elapsed
   * - rtl
     - 53
     -
     -
     - bench CPU
   * - flow
     - 628
     -
     -
     - bench CPU, no corners
   * - fault ring_degeneration_shorted (model)
     - 485
     - 878
     - 476
     - bench CPU

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall (s)
     - CPU (s)
   * - make layout
     - 64
     - 103
   * - make test
     - 552
     - 598
   * - signoff run signoff/pump.toml -j 1
     - 767
     - 755
   * - signoff run signoff/bias.toml -j 1
     - 14
     - 14
   * - signoff run signoff/bowfin.toml -j 7
     - 3725
     - 18,619

The CI run of revision de51c05, one ``bash .ci/run`` on a fresh clone with an empty HOME and CI=true on this machine, ran the same decks with the same figures to the digits of signoff's values.csv, and exited 0 after 3311 s of wall time. Its CPU table gives 7137 s at 2.2 times, within CI's 7200 s, and the measured wall time of the layout and the longest path beside it, 3288 s, gives 7233 s. In the table's schedule the spec stage ends at 5412 s with the charge bench at ss, and the faults stage at 7019 s with the ring fault's model run at ff. The loop, charge, model and flow benches took 6 to 20% less CPU than in the CI run of revision 2e5ba02 on the same decks (the loop bench 1201, 1280 and 1156 s, the charge bench 1501, 1365 and 1538 s, the model bench 370, 741 and 447 s at tt, ss and ff, the flow bench 570 s), so the 1093 s between the two estimates comes from the machine and not from the design.

The supply bench came next (row supply_band_margin, three runs of 1352 to 2258 s of CPU in the first CI run with it, of a revision that did not land). A review machine's CI of that revision did not finish within 7200 s: its spec stage took 5304 s, with the supply bench's runs near the end of the row order, and the faults stage then reran the whole model bench at tt, ss and ff on two workers for the ring's degeneration fault, which bandwidth_high catches at ff alone. Four changes followed, and none of them changes a deck or a figure. The supply row lists its corners ff, tt, ss, longest first. The model bench at ss starts its noise runs in a process of their own once the lock points are found, beside its gain part, and the charge bench starts its held cases beside its short and long cases. Both print bench_path_cpu_seconds, the CPU of their longer chain, which the CPU table takes as the run's length. The circuit fault that must move a model row is now the ring's reference diode drawn at the starving devices' length (tests/faults/ring_reference_diode_short.patch), which fails the jitter row at ss, so signoff reruns the model bench once for it. The degeneration short gave 6.69 ps at ss in the noise stage, below the clean design's 10.63 ps, so it could move no row judged at one corner.

A CI run of the scripts and design of revision ede26d0, made before they were committed as that revision, one ``bash .ci/run`` on a fresh clone with an empty HOME and CI=true on this machine with nothing else running, exited 0 after 7309 s of wall time. Every figure of signoff's spec stage equals the first CI run with the supply bench, but the machine ran the same decks 30 to 48% slower that day (the loop bench 2201, 2201 and 2190 s of CPU at tt, ss and ff against 1530, 1627 and 1552 s, the supply bench at ff 3348 s against 2258 s). The spec stage took 5247 s and ended with the supply bench at ff, which started 28 minutes into the stage, since the project's rows come after the locked ones. The faults stage took 1971 s and ended with the ring fault's model run at ss, 1948 s on its longer chain. The CPU table gives 15,556 s at 2.2 times, over CI's 7200 s (pending ci_time).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Source
   * - loop (the split)
     - 2201
     - 2201
     - 2190
     - bench CPU
   * - charge, longer chain
     - 1370
     - 1303
     - 1439
     - bench path CPU
   * - model (gain part at every corner, noise part beside it at ss)
     - 1784
     - 1541 (longer chain)
     - 1936
     - bench CPU, bench path CPU at ss
   * - supply
     - 2558
     - 1947
     - 3348
     - bench CPU
   * - vco
     - 538
     - 603
     - 729
     - ngspice elapsed
   * - flow
     - 746
     -
     -
     - bench CPU, no corners
   * - fault ring_reference_diode_short (model at ss, longer chain)
     -
     - 1948
     -
     - bench path CPU

The supply bench at ff was then the spec stage's last run. Every bench now runs its independent runs side by side within its own process (``spice::beside`` in scripts/spice.tcl). Each chain of runs is a coroutine in which spice::run starts ngspice and waits for it without holding up the other chains, so a chain takes its next step as soon as its own run ends, and the first chain that fails stops the others' runs. The supply bench runs its three supplies' band searches side by side and then the six decks of the held bands' ends; the model bench runs each N's terms as a chain and, at ss, its noise runs as four more; the charge bench runs its held, short and long cases as three; every call of ring_points runs a deck a point; and the loop bench runs its two cycle runs side by side. One run of a bench in flight keeps the bench's priority and the others go at nice 19, so that a bench takes more than its one core only where the other benches leave cores idle. No deck's circuit, step or length changes.

These checks ran on this machine. The model and charge benches at ss, with the chains but one deck for all the points of a step, ran outside signoff beside the same benches of revision ede26d0, and all 109 and 386 of their figures other than CPU were equal; the supply bench at ff, in the same form, gave the 36 margins of the table in section Band held over the supply to their two decimals. In a CI run of revision bcf88e3, with a deck a point, the model bench at ss gave the same 109 figures again, and the loop bench at ss the same band, trim, calibration difference and vc_start (1.033329723 V) as the charge bench's lock point of revision ede26d0. That run had no priorities yet: its chains kept about 20 runs going on 8 cores, the flow bench reached its 30-minute time-out in the router's pin access, and the run was stopped there. That day the unchanged vco deck took about 830 to 840 s at each corner, from its deck's writing to its log's last line, against 538, 603 and 729 s of ngspice's elapsed time at tt, ss and ff in the run above and 321 to 343 s at tt in the runs of revisions cf6c4fa to de51c05. A CI run of revision d990045, with the priorities, had not ended when this was last written. 97 minutes in, make test had passed, the flow bench had ended 27 minutes after it started (1615 s of CPU, with the slacks and counts of the README), and the model bench at tt and ff had ended with the same 97 figures each as in the run of revision bcf88e3 (3625 and 4036 s of CPU, 1008 and 1112 s on the longest chain), while the loop bench, the model bench at ss, the supply bench and the charge bench were still running or not started. So no full CI run of the side-by-side benches is recorded here yet (pending ci_time).

The CI run of revision bbfde11, one ``bash .ci/run`` on a fresh clone with an empty HOME and CI=true on this machine with nothing else running, ended after 9689 s of wall time with SIGNOFF FAIL on signoff/bowfin.toml, and on that alone: the vco deck had not finished at any corner after its bench's 14 minutes (its log's last line came 822 to 839 s after its deck was written), so range_low, range_high and band_overlap gave no value, which fails the spec stage. Every other figure equals the README's (its rows at every corner, the pump's 30 and the phases' 20 samples among them), the rows of signoff/pending failed as listed there, make test passed (787 tests) and the faults stage passed its three faults in 936 s, the ring fault's model run at ss giving 12.57 ps against the jitter row's 12 ps (3962 s of CPU, 908 s on its longest chain, 15 minutes of wall time). The spec stage took 8609 s. That day the machine ran the same decks about 2.5 times slower than on the days of the runs of revisions cf6c4fa to de51c05, and 8 runs side by side each took 1.6 times as long as one run alone on an idle machine (one ring deck of the supply bench, 44 s alone and 62 to 70 s with 4 or 8 copies beside it). The benches' minutes now follow the rule of this section from the runs of revisions d990045 and bbfde11: 56 for vco, 24 for phases, 5 for pump and 108 for flow, and after the CI run of revision f478f6a below, 78 for vco and 25 for phases; the others' runs took at most 65% of their minutes. With them, ``signoff sim signoff/bowfin.toml vco --corner tt`` on the same machine, with nothing else running, took 749 s of ngspice's elapsed time and gave range_low 309.4 MHz, range_high 1118.5 MHz and band_overlap 36.7% at tt, the README's figures. A CI run of revision f478f6a, with these minutes, on a fresh clone with an empty HOME and CI=true with nothing else running, had not ended when this was last written: 55 minutes in, the vco deck had ended at every corner after 1009, 945 and 1168 s of ngspice's elapsed time (so the 14 minutes would have failed again), the pump's runs after at most 66 s and the phases' after at most 361 s, make test had passed (787 tests), signoff/bias.toml had ended SIGNOFF PASS, and the flow bench had ended with the README's slacks and no violation (1388 s of CPU). Its vco run at ff and its longest phases run set the vco and phases benches' minutes to 78 and 25. No CI run with these minutes has finished (pending ci_time).

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Source
   * - loop (the split), longest chain
     - 4203, 3821
     - 4598, 4255
     - 4197, 3757
     - bench CPU, bench path CPU
   * - charge, longest chain
     - 4745, 2276
     - 4344, 2106
     - 5127, 2536
     - bench CPU, bench path CPU
   * - model (gain part at every corner, noise part beside it at ss), longest chain
     - 3354, 973
     - 4514, 1108
     - 3609, 1046
     - bench CPU, bench path CPU
   * - supply, longest chain
     - 4060, 909
     - 3055, 716
     - 5428, 1155
     - bench CPU, bench path CPU
   * - phases, longest of the corner and, at tt, its samples
     - 311
     - 349
     - 253
     - ngspice elapsed
   * - flow
     - 1447
     -
     -
     - bench CPU, no corners

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall (s)
     - CPU (s)
   * - make layout
     - 101
     - 166
   * - make test
     - 1697
     - 1816
   * - signoff run signoff/pump.toml -j 1
     - 1752
     - 1737
   * - signoff run signoff/bias.toml -j 1
     - 19
     - 20
   * - signoff run signoff/bowfin.toml -j 7
     - 9547
     - 70,010

Across the stages the run took about 73,700 s of CPU, against about 20,100 s in the CI run of revision 2e5ba02, whose benches had neither the supply bench nor the model's terms of the loop as built, and whose wall time was 3794 s. On a machine as slow as this one was that day, the spec stage's CPU alone over 8 cores is more than 7200 s, so no order of the runs fits CI's 120 minutes there; the side-by-side runs shorten the benches' chains but cannot take more than the machine's cores.


Runs that two benches make alike are made once in a sign-off run (``spice::run`` in scripts/spice.tcl). A command bench under signoff runs in its sign-off folder's spec/<bench>/<corner> and shares its runs in that sign-off folder's shared folder, which signoff empties with the rest. A deck's key is a digest of the simulator's name and the deck's cards, with every included file's cards in place of its path, recursively, and its title line and comments left out. The first bench to start a deck claims it, and when the run ends it publishes the log and the files that the run wrote or changed in its folder. A bench that comes to a claimed or published deck waits for it, a chain of runs by yielding to the others, copies the log and files into its own folder and writes there a shared.txt that names the run they came from. A run that fails is made again by the next bench that needs it, and a claim whose process has ended is taken over. So the charge bench takes the loop bench's band search, calibration chord, secant runs and long case at N = 8, whose decks are the same since both include the same files, and the supply bench's band search at the corner's own supply is the model bench's, since the supply bench lists the model bench's cells and adds no supply parameter at the corner's own supply. A fault's rerun has a sign-off folder of its own, so its runs are shared only among its benches, and outside signoff no run is shared. A bench's CPU leaves out the runs that it copied. The tests of tests/test_shared_runs.py run a stand-in simulator that counts its runs.

The charge bench runs each vc's held and short case as a deck of its own, eleven decks beside each other and the long case, so that its longest chain is its lock point and one case, where it had been one deck of five or six cases stepped by alter. Run at tt outside signoff (``tclsh scripts/charge.tcl --corner tt`` at revision be770bb, alone on this machine), its 392 figures other than CPU equal those of the CI run of revision bbfde11, and it took 3280 s of CPU, 580 s on its longest chain.

The CI run of revision 0a958c7, which brought the shared runs and the charge bench's decks a vc, one ``bash .ci/run`` on a fresh clone with an empty HOME and CI=true on this machine with nothing else running, exited 0 after 5964 s of wall time. signoff/bowfin.toml ended SIGNOFF OPEN, with 34 of its 39 rows met and the five that fail on the pending list, its spec stage in 5293 s and its faults stage, which caught all three faults, in 577 s; signoff/pump.toml and signoff/bias.toml ended SIGNOFF PASS, and the test command printed 796 passed. Its values.csv equals that of the CI run of revision bbfde11 line for line, apart from the vco rows, which that run did not give. The charge bench copied 26 runs from the loop bench (its lock point's runs and the long case at each corner) and the supply bench 23 from the model bench (its band search at the corner's own supply). The unchanged vco deck took 726, 697 and 856 s, against 1009, 945 and 1168 s in the CI run of revision f478f6a, so the machine ran faster that day than on the days of the two CI runs before. Its CPU table gives 9178 s at 2.2 times against 7200 s (pending ci_time): the spec stage ends at 7797 s with the loop bench at ss, and the faults stage at 9026 s with the ring fault's model run at ss.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - Source
   * - loop (the split), longest chain
     - 2758, 2498
     - 2853, 2601
     - 2694, 2400
     - bench CPU, bench path CPU
   * - charge, longest chain
     - 2713, 289
     - 2488, 271
     - 2711, 299
     - bench CPU, bench path CPU
   * - model (gain part at every corner, noise part beside it at ss), longest chain
     - 2189, 631
     - 2970, 722
     - 2479, 689
     - bench CPU, bench path CPU
   * - supply, longest chain
     - 2672, 632
     - 1991, 491
     - 3486, 791
     - bench CPU, bench path CPU
   * - vco
     - 726
     - 697
     - 856
     - ngspice elapsed
   * - phases, longest of the corner and, at tt, its samples
     - 226
     - 259
     - 220
     - ngspice elapsed
   * - flow
     - 894
     -
     -
     - bench CPU, no corners
   * - fault ring_reference_diode_short (model at ss), longest chain
     -
     - 2570, 559
     -
     - bench CPU, bench path CPU

.. list-table::
   :header-rows: 1

   * - Stage
     - Wall (s)
     - CPU (s)
   * - make layout
     - 69
     - 114
   * - make test
     - 1154
     - 1277
   * - signoff run signoff/pump.toml -j 1
     - 940
     - 934
   * - signoff run signoff/bias.toml -j 1
     - 13
     - 13
   * - signoff run signoff/bowfin.toml -j 7
     - 5871
     - 45,124

Across the stages the run took about 47,500 s of CPU. The shared runs and the decks a vc take work off the charge and supply benches and shorten the charge bench's chain, but the spec stage is still bound by the machine's cores: scaled by the vco deck's 1.36 to 1.39 times, the same work on the day of the CI run of revision f478f6a would take about 8100 s, over CI's 7200 s.
