# bowfin-pll

bowfin-pll is an eight-phase clock generator for the receiver of a four-lane serial link on SKY130 at 1.8 V. It is an integer-N charge-pump PLL that multiplies a 100 MHz reference by N = 5 to 8, so its output runs from 500 to 800 MHz. A four-stage pseudo-differential ring gives eight phases 45 degrees apart, and eight inverter buffers carry them to the lanes' samplers. The charge pump uses bulk-driven cascode current mirrors with adaptive gate bias, held at the edge of saturation, so the UP and DN currents stay matched over the whole control range and the static phase error and reference spur stay low.

Every block is a hand-written SPICE subcircuit on the sky130A kit, simulated in ngspice 45. The pump and its bias are also drawn, by Magic scripts that place the kit's own device generators (layout/).

## Block diagram

```
                       iref, trim[5:0]
                              |
 ref --50R--> +-----+  up   +------+   vc    +--------+        +-------------------+  ph0..7  +------------+
              | PFD |------>| pump |----+--->| filter |---+--->| ring, 4 stages,   |--------->| buffer x 8 |--> clk0..7
         +--->|     |------>|      |    |    +--------+   |    | band bank [3:0]   |          | 60 fF each |    (lanes)
         |    +-----+  dn   +------+    |       ^ force   |    +-------------------+          +------------+
         |       ^ enable       ^       |       | vset    |          | tap 0 (taps 1..7 drive dummies)
         |       |              | iref  |   +------+      |          v
         |       |              +-------|---| bias |------|--- ibias +---------+
         | fb    |                      |   +------+      |          | divider |<-- nsel[1:0]
         +-------|----------------------|-----------------|----------| N = 5..8|
                 |                      |                 |          +---------+
             control inputs: enable, force, vsel, band, trim, nsel from the logic (rtl/), rst_b from the chip's reset
```

| Block | File | Function |
|---|---|---|
| bowfin_pfd | spice/bowfin_pfd.spice | Tristate PFD of dynamic flip-flops whose reset is sensed at the pump's pins and delayed through res_high_po resistors, output drivers sized for the drawn pump's pins, reset pulse of about 193 ps at tt, enable low holds UP and DN off |
| bowfin_pump | spice/bowfin_pump.spice | Bulk-driven cascode pump with adaptive gate bias, NMOS in deep n-well, current steered to vc or a dummy node held at vc through transmission gates with make-before-break gate drivers, 6-bit trim, Icp = iref (16 + trim) / 16 |
| bowfin_filter | spice/bowfin_filter.spice | res_high_po R of 20 kohm in series with 24 pF, 0.6 pF shunt, both cap_mim_m3_1, transmission gate from vset |
| bowfin_bias | spice/bowfin_bias.spice | Beta multiplier with start-up and an amplifier that forces a share of vdd across res_high_po, iref and ibias proportional to vdd / R, vset ladder |
| bowfin_ring | spice/bowfin_ring.spice | Four pseudo-differential starved stages with cross-coupling, degenerated tuning, 4-bit switched MIM bank |
| bowfin_buffer | spice/bowfin_buffer.spice | Inverter chain into 60 fF, and the tap inverter that loads every ring node equally |
| bowfin_divider | spice/bowfin_divider.spice | TSPC counter, N = 5 + nsel, and an fb driver whose edge matches ref's at the PFD |
| bowfin_clockgen | spice/bowfin_clockgen.spice | Ring, taps, buffers, divider, lane loads and wire loads |
| bowfin_pll | spice/bowfin_pll.spice | The whole loop with its wire loads |
| bowfin_ctrl | rtl/bowfin_ctrl.sv | Start-up sequencer, band search, gain calibration, lock and loss-of-lock detection, registers (SystemVerilog, on ref) |

## Results

Every bench of signoff/bowfin.toml simulates the merged extractions of the drawn pump and bias beside the schematics of the ring, divider, PFD, filter and buffers, which carry junction areas and estimated wire loads. Every row of the first two tables but split_count and split_correction is from the CI run of revision 906f48f, one `bash .ci/run` on a fresh clone with an empty HOME and CI=true on this 8-core machine, in which signoff ran each bench at its corners (the loop bench is `tclsh scripts/loop.tcl --corner C`, the model bench `tclsh scripts/loop.tcl --stage model --corner C`). The rtl figures are from the same run, under Icarus 13 and Verilator 5.046. The logic's rows, the flow rows setup_slack, hold_slack and route_violations, and the project's row flow_constraints are from the CI run of revision c2a8aff, whose logic is that of revision b2764bf. `make flow` and `signoff sim signoff/bowfin.toml flow` at revision b2764bf gave the same flow figures. The routed logic is timed at ss_100C_1v60 with the kit's max extraction rules and at ff_n40C_1v95 with its min rules, with a 5% derate (the Control logic document, section Timing). In that run the loop bench ran the whole transistor loop at every corner. It now takes the split of the specification at every corner, a settling run with the ring and divider from the behavioural deck and ten reference cycles on transistors; its figures at every corner, from the CI run of revision 1ad4e95, are in the table of the split below, and `make loop-whole CORNER=C` runs the whole loop, which gave the loop rows' figures here. That CI run gave every other row of these tables the same value, to the digits of signoff's values.csv (108 row values compared).

| Row | Limit | tt | ss | ff | Run | Source | Status |
|---|---|---|---|---|---|---|---|
| range_low, f_low_mhz | at most 500 MHz | 309.4 | 217.0 | 458.5 | CI run of 906f48f | schematic ring | met |
| range_high, f_high_mhz | at least 800 MHz | 1118.5 | 844.0 | 1533.8 | CI run of 906f48f | schematic ring | met |
| band_overlap, overlap_pct | at least 10% | 36.7 | 18.1 | 50.3 | CI run of 906f48f | schematic ring | met |
| pump_mismatch, mismatch_pct | at most 2% | 0.467 | 0.972 | 0.492 | CI run of 906f48f | extracted pump | met |
| pump_mismatch_mc, mismatch_pct | at most 2% | 1.065 worst of 30 | | | CI run of 906f48f | extracted pump | met |
| pump_junction, junction_ua | at most 1 uA | 0.00082 | 0.080 | 0.00070 | CI run of 906f48f | extracted pump | met |
| phase_spacing, spacing_err_ps | at most 10 ps | 1.34 | 2.31 | 0.47 | CI run of 906f48f | schematic ring and buffers | met |
| phase_spacing_mc, spacing_err_ps | at most 10 ps | 7.76 worst of 20 | | | CI run of 906f48f | schematic ring and buffers | met |
| lock_typical, lock_error_ps | at most 50 ps | 13.5 | | | CI run of 906f48f, whole loop | extracted pump and bias | met |
| lock_corners, lock_error_ps | at most 50 ps | 13.5 | 18.5 | 6.85 | CI run of 906f48f, whole loop | extracted pump and bias | met |
| static_phase_error, spe_ps | at most 30 ps | 13.47 | 18.48 | 6.74 | CI run of 906f48f, whole loop | extracted pump and bias | met |
| static_phase_error_stretch, spe_ps | at most 15 ps (stretch) | 13.47 | 18.48 | 6.74 | CI run of 906f48f, whole loop | extracted pump and bias | printed, missed at ss |
| reference_spur, spur_dbc | at most -35 dBc | -88.3 | -88.4 | -96.5 | CI run of 906f48f, whole loop | extracted pump and bias | met |
| reference_spur_stretch, spur_dbc | at most -40 dBc (stretch) | -88.3 | -88.4 | -96.5 | CI run of 906f48f, whole loop | extracted pump and bias | met |
| power, power_mw | at most 10 mW | 7.91 | | | CI run of 906f48f, whole loop | extracted pump and bias | met |
| model_agreement, agreement_pct | at most 20% | 5.14 | 7.00 | 6.32 | CI run of 906f48f, whole loop | model against extracted pump and bias | met |
| bandwidth_low, bw_min_mhz | at least 3 MHz | 3.53 | 3.89 | 3.82 | CI run of 906f48f | model | met |
| bandwidth_high, bw_max_mhz | at most 6 MHz | 4.21 | 4.37 | 4.33 | CI run of 906f48f | model | met |
| peaking, peaking_db | at most 1.5 dB | 0.82 | 0.63 | 0.96 | CI run of 906f48f | model | met |
| jitter, jitter_ps (estimate) | at most 12 ps at ss | | 9.03 | | CI run of 906f48f | model | met |
| logic_bench, failures | 0 | 0 | | | CI run of c2a8aff | RTL | met |
| logic_cases, cases | at least 6 | 14 | | | CI run of c2a8aff | RTL | met |
| logic_reset, reset_unknowns | 0 | 0 | | | CI run of c2a8aff | RTL | met |
| setup_slack, setup_slack_ns | at least 0 ns | 0.427 (slow and fast, worst) | | | CI run of c2a8aff | routed logic, extracted | met |
| hold_slack, hold_slack_ns | at least 0 ns | 0.127 (slow and fast, worst) | | | CI run of c2a8aff | routed logic, extracted | met |
| route_violations, violations | 0 | 0 | | | CI run of c2a8aff | routed logic | met |

The project's own rows hold the pump switching budget of the architecture (section Pump headroom and switching) on the charge bench, and the loop's settled charge against the bench's. In the charge bench fb comes through the divider's own output stage and wire load as in the loop (failure note "Charge bench fb sharper than the loop's"). The charge bench's figures are from the CI run of revision cf6c4fa, in which the bench gained its held case, vc held at the pump's pin by 100 pF, where the slope, the turn-on and the reset pulse are now read (the Charge bench document). The long case's figures are those of the CI run of revision 906f48f to the digit.

| Row | Limit | tt | ss | ff | Run | Source | Status |
|---|---|---|---|---|---|---|---|
| charge_final, final_fc | at most 0.3 fC | 0.698 | 1.128 | 0.537 | CI run of cf6c4fa | extracted pump and bias | pending |
| charge_over_vc, worst_fc | at most 0.3 fC | 1.09 | 4.12 | 2.30 | CI run of cf6c4fa | extracted pump and bias | pending |
| charge_slope, slope_err_pct (held case) | at most 10% | 74.9 | 53.6 | 94.8 | CI run of cf6c4fa | extracted pump and bias | pending |
| charge_gain_balance, gain_balance_pct (short cases) | at most 5% | 82.2 | 289.5 | 62.4 | CI run of cf6c4fa | extracted pump and bias | pending |
| charge_settling, settle_fc | at most 0.05 fC | 0.0021 | 0.0028 | 0.0022 | CI run of cf6c4fa | extracted pump and bias | met |
| charge_startup, excess_fc | at most 2 fC | 0.331 | 0.531 | 0.605 | CI run of cf6c4fa | extracted pump and bias | met |
| switch_turn_on, turn_on_ps (held case) | at most 150 ps | 121.4 | 131.3 | 113.2 | CI run of cf6c4fa | extracted pump and bias | met |
| reset_pulse_length, reset_pulse_ps (held case) | at most 250 ps | 191.8 | 237.7 | 142.2 | CI run of cf6c4fa | extracted pump and bias | met |
| reset_pulse_margin, reset_margin_ps (held case) | at least 20 ps | 61.4 | 95.9 | 22.4 | CI run of cf6c4fa | extracted pump and bias | met |
| reset_pulse_swing, reset_swing_pct (held case) | at least 90% | 100.6 | 100.3 | 100.1 | CI run of cf6c4fa | extracted pump and bias | met |
| charge_agreement, charge_agreement_pct | at most 20% | 15.0 | 3.72 | 1.57 | CI run of 906f48f, whole loop | extracted pump and bias | met |
| split_count, cycles_count_errors | 0 | 0 | 0 | 0 | CI run of 1ad4e95 | extracted pump and bias, cycles on transistors | met |
| split_correction, cycles_correction_pct | at least 10% | 95.1 | 81.3 | 101.1 | CI run of 1ad4e95 | extracted pump and bias, cycles on transistors | met |
| flow_constraints, constraint_problems (check_setup on the routed logic, slow and fast) | 0 | 0 | | | CI run of c2a8aff | routed logic | met |

The held case at the lock point (band 2, trim 22, 0.830 V at tt; band 0, trim 35, 1.033 V at ss; band 7, trim 17, 1.029 V at ff), from the same CI run: the charge of the last cycle at each offset, and the up less dn width at the pump's pins. Icp is 46.2, 49.2 and 50.4 uA, so 20 ps is 0.92 to 1.01 fC.

| fb offset (ps) | Charge tt (fC) | Charge ss (fC) | Charge ff (fC) | Width difference tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|---|---|---|
| -1000 | -47.4 | -49.3 | -51.1 | -1000 | -999 | -1010 |
| -100 | -6.09 | -4.79 | -6.63 | -105 | -99.4 | -110 |
| -80 | -5.33 | -3.84 | -5.55 | -84.0 | -78.8 | -91.3 |
| -60 | -4.40 | -2.77 | -4.60 | -63.5 | -57.5 | -71.2 |
| -40 | -3.33 | -1.65 | -3.30 | -41.1 | -35.6 | -49.4 |
| -20 | -2.07 | -0.489 | -1.33 | -18.4 | -12.1 | -25.0 |
| 0 | -0.856 | 0.728 | 0.400 | 4.69 | 10.8 | -2.37 |
| +20 | 0.238 | 2.13 | 1.85 | 26.2 | 32.9 | 18.0 |
| +40 | 1.19 | 3.49 | 2.72 | 45.2 | 53.3 | 36.2 |
| +60 | 2.03 | 4.74 | 3.39 | 64.1 | 72.5 | 55.6 |
| +80 | 2.87 | 5.92 | 4.19 | 83.0 | 91.5 | 75.0 |
| +100 | 3.79 | 7.03 | 5.19 | 103 | 111 | 95.5 |
| +1000 | 46.0 | 51.4 | 50.7 | 1000 | 1010 | 995 |

The slopes of the ten intervals from -100 to +100 ps at the lock point run from 38.2 to 62.7 uA at tt, 47.7 to 70.3 uA at ss and 33.2 to 98.1 uA at ff. With vc held, the charge at zero offset over vc 0.3, 0.6, 0.9, 1.2 and 1.5 V is 0.155, -0.303, -0.251, -0.264 and -0.464 fC at tt, 2.39, 1.05, -0.569, 1.12 and 1.57 fC at ss, and -2.55, -2.29, -1.75, -0.544 and -2.17 fC at ff, so it still changes sign over vc at ss and ff. The width difference follows the offset within 9.0 to 10.3 ps over the sweep (width_err_ps), not the 2 ps that the architecture asks for. The failure note "Pump charge slope steep near zero offset on the drawn pump" traces the excess to the steered node's recovery through its switch and to the drawing's couplings between signal nets, from development runs at ss and 0.9 V: with every such capacitance moved to vss the slope error there fell from 53.6% to 23.4% and the width error from 10.1 to 3.8 ps, and the schematic pump gives 13.3% and 3.7 ps. The turn-on, read in the held case's 1 ns cycles against each path's DC current, is 43 to 131 ps over vc and corners; on the filter it had read 1054 to 1176 ps, because the leading steered node follows vc's ramp on C2 and keeps part of the current (design review DR25).

The whole transistor loop on the extracted pump and bias, with the schematic ring, divider, PFD, filter and buffers (the loop bench in the CI run of revision 906f48f, before the split was built, whose every figure equals that of the loop runs of revision 1f028ad, time points included; `make loop-whole` runs the same deck). Every window was accepted as settled.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, trim, vc at the start | 2, 22, 0.830 V | 0, 35, 1.033 V | 7, 17, 1.029 V |
| long case's final charge over Icp, charge_offset_ps (beside spe_ps) | -11.7 | 17.8 | 6.64 |
| settled phase error times Icp, spe_icp_fc | -0.802 | 1.169 | 0.545 |
| the ring's lag behind vc, ring_tau_ns | 9.65 | 12.69 | 6.93 |
| capacitance at vc, vc_capacitance_pf | 1.007 | 1.098 | 0.931 |
| free-running offset before closing (ppm) | -344 | 716 | -135 |
| run length chosen before running, run_us | 2.31 | 3.11 | 1.64 |
| time points expected from the open run, and the budget | 196,758 of 252,808 | 261,633 of 271,493 | 152,216 of 234,680 |
| ngspice CPU of the transistor loop (s), time points | 2116, 196,428 | 2568, 261,178 | 1752, 151,739 |
| loop bench CPU (s) | 2805 | 3235 | 2526 |

The split at every corner, from the CI run of revision 1ad4e95 (the loop bench `tclsh scripts/loop.tcl --corner C` under signoff, on the merged extractions of the pump and bias), beside the whole loop above. The settling run's figures have the ring and divider from the behavioural deck, fitted at the corner through the lock point's frequency and local slope, and every other block on transistors; the cycles' figures are on transistors alone. Each row names its run.

| Figure | tt | ss | ff | Run of the split | Whole loop, tt, ss, ff |
|---|---|---|---|---|---|
| lock_error_ps | 13.20 | 18.28 | 6.74 | settling | 13.5, 18.5, 6.85 |
| spe_ps | 13.07 | 18.28 | 6.61 | settling | 13.47, 18.48, 6.74 |
| charge_agreement_pct | 11.6 | 2.58 | 0.37 | settling | 15.0, 3.72, 1.57 |
| agreement_pct (model given no ring lag, as the behavioural ring has none) | 4.01 | 5.69 | 5.22 | settling | 5.14, 7.00, 6.32 |
| spur_dbc, over ten reference cycles | -76.7 | -88.7 | -93.9 | cycles | -88.3, -88.4, -96.5 |
| power_mw | 7.91 | 6.65 | 10.16 | cycles | 7.91 at tt |
| cycles_count_errors in 18 whole fb periods | 0 | 0 | 0 | cycles and stepped | |
| cycles_correction_pct of a 500 ps step | 95.1 | 81.3 | 101.1 | stepped against cycles | |
| cycles_lock_error_ps, the cycles' largest error | 20.67 | 15.81 | 7.54 | cycles | |
| settling run CPU (s), time points | 655, 202,396 | 772, 266,710 | 502, 146,037 | | |
| cycles CPU (s), time points | 219, 16,896 | 225, 16,896 | 270, 18,098 | | |
| loop bench CPU (s) | 1549 | 1631 | 1536 | | 2805, 3235, 2526 |

The cycles start from the settling run's node voltages, with the ring, its bias and divider prepared at the settled vc and cut where fb's next edge falls as in the settling run. The prepared ring ran 244 ppm slow at tt and 96 ppm slow at ss there, since the behavioural ring is fitted to ring runs that settle for 20 ns, so the steady cycles open 2.5 ps from the settled error and drift by up to 7.6 ps at tt before the loop pulls them back. The stepped cycles' difference from the steady ones leaves that drift out of the correction, but the spur over the ten cycles keeps it, which is why the split's spur at tt reads -76.7 dBc against -88.3 dBc for the whole loop; both meet the row and its stretch goal. The settling run first settled 7 ps from the whole loop, because the behavioural deck's top had none of the loop's wire loads (failure note "Split's settling run without the loop's wire loads").

The model's phase step now carries the ring's lag behind vc and the whole capacitance at vc, both measured by the loop bench, and doc/loop_step_tt.png, doc/loop_step_ss.png and doc/loop_step_ff.png draw both steps (scripts/loop_step_png.py, from the loop runs of revision aba6fc3, whose transistor records are those of 1f028ad). The failure note "Model's phase step ahead of the transistor loop" gives the cause.

Other figures of the CI run of revision 906f48f (the model's from its gain part at every corner and its noise part at ss, where the jitter row is judged):

| Figure | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|
| pump current at trim 24, icp_ua | 49.9 | 50.5 | 49.7 | CI run of 906f48f | extracted pump |
| leakage into vc with UP and DN off, leak_na | 0.0090 | 0.46 | 0.0097 | CI run of 906f48f | extracted pump |
| band, trim and lock-point vc of the loop and charge benches | 2, 22, 0.830 V | 0, 35, 1.033 V | 7, 17, 1.029 V | CI run of 906f48f | the logic's search on short ring runs |
| pump's fitted time constant, tau_ns | 4.78 | 18.2 | 3.43 | CI run of 906f48f | extracted pump and bias |
| trim at N = 5, 6, 7, 8 | 21, 20, 24, 22 | 30, 30, 33, 35 | 14, 15, 16, 17 | CI run of 906f48f | model |
| band at N = 5, 6, 7, 8 | 8, 5, 4, 2 | 4, 2, 1, 0 | 15, 12, 9, 7 | CI run of 906f48f | model |
| lock_time_us | 2.35 | 3.12 | 1.65 | CI run of 906f48f | model |
| spur_dbc estimate | | -71.1 | | CI run of 906f48f | model |
| slowest closed-loop time constant, tau_slow_us | 0.423 | 0.583 | 0.290 | CI run of 906f48f | model |
| jitter of the ring's bias, ring, pump, resistor (ps, estimate) | | 8.86, 1.60, 0.54, 0.41 | | CI run of 906f48f | model |
| synthesised cells on sky130_fd_sc_hd, unplaced | 1833 | | | make rtl at b2764bf | yosys |
| routed logic: cells without taps and fill, their area, die | 2099, 24137 um2, 230.7 x 230.7 um | | | make flow at b2764bf | OpenROAD flow |

The pump bench runs at trim 24, with mismatch_pct and junction_ua taken over vc 0.3 to 1.5 V and icp_ua at vdd/2, and its 30 mismatch samples at tt. The charge bench runs at the band, trim and lock point that the loop bench finds, and its short cases over vc 0.3 to 1.5 V. The model finds its lock points with short ring runs that follow the logic's band search and calibration, as the loop and charge benches do, so it picks the same band and trim at N = 8 as they do at every corner. The jitter estimates at tt and ff are no longer run in CI (`make noise CORNER=C` gives them). The CI run of revision 7ed1064 gave 11.4 and 10.5 ps there.

The jitter is an estimate from the ring's impulse sensitivity function and from .noise of the devices at their bias points, with the reference taken as an ideal clock with real edges. ngspice's devices are silent in transient, so no figure here is measured random jitter. spur_dbc of the loop is the 100 MHz component of the phase of clk0's rising edges over the last 20 reference cycles. The ring's off bank plates are held through a resistor per bit, so the ring no longer creeps after start (failure note "Ring frequency creeping after start"), and the loop's windows are accepted as settled at every corner. The ring and its taps draw 4.4 mW at 802 MHz at tt (a development run of the clock generator in band 2 at vc = 0.9 V), over the 3 mW share of the power budget, although the loop's power row is met.

The crossings of the specification's ranges were run once with `make crossings` at revision bea0920, on the extractions of the pump and bias. The pump, vco, phases, bias start-up and ring start-up benches meet their rows at all four crossings. The charge bench's short cases miss the net charge, slope, turn-on and reset margin at every crossing, as at the corners, and the reset pulse is full swing and at most 250 ps at all four, as the Crossings document records.
## Layout

The pump and the bias are drawn by layout/bowfin_pump.tcl and layout/bowfin_bias.tcl, and judged by signoff in their own configurations, signoff/pump.toml and signoff/bias.toml, which hold the pump alone with a 20 uA reference from the bench, and the bias into a diode equal to the pump's reference. The benches of those configurations simulate the extraction with wiring capacitance (parasitics "c"), in which the alike fingers of each device are merged into one device with m and mult (scripts/merge_fingers.tcl), so that the kit's mismatch draws the spread of all its fingers. The merged netlist is what signoff's lvs matches and its spec benches simulate. A short case of the charge bench at tt took 108 s on it against about 600 s on the 967 transistors of the flat extraction, and the pump bench gives the same nominal figures on both (mismatch 1.3833% at ss).

The logic is placed and routed by the stock OpenROAD flow (`make flow`), and doc/layout_logic.png shows the routed block of revision b2764bf.

The pump's figures below are from `make layout` (signoff's drc, lvs and pex) and `signoff sim signoff/pump.toml pump --corner C -j 1` (with 30 samples at each corner) at revision bea0920, whose drawing is that of the two-stage follower (d8ad8d8), and the bias's from `signoff sim signoff/bias.toml bias -j 3` at revision 9f99a19, whose drawing is unchanged.

| Block | Area (um2) | Size (um) | DRC | LVS |
|---|---|---|---|---|
| bowfin_pump | 144,200 | 248.8 x 579.6 | 0 errors | match |
| bowfin_bias | 7,136 | 106.7 x 66.9 | 0 errors | match |

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| pump_mismatch, mismatch_pct | at most 2% | 0.467 | 0.972 | 0.492 | CI run of 906f48f | extracted pump | met |
| pump_mismatch_mc, mismatch_pct | at most 2% | 1.065 worst of 30 | | | CI run of 906f48f | extracted pump | met |
| pump_junction, junction_ua | at most 1 uA | 0.00082 | 0.080 | 0.00070 | CI run of 906f48f | extracted pump | met |
| bias_current, iref_ua | 14 to 26 uA | 19.44 | 15.45 | 24.42 | extracted bias | met |

The pump's dummy follower is a folded cascode with complementary low-threshold input pairs, which drives a class A output stage with a 1 pF Miller capacitor into 5 pF of hold capacitance, and its up switches' p halves are twice as wide as before. The mismatch at ss fell from 1.383% (worst of 30, 1.958%) on the first drawing to 0.972% (1.400%), because the wider switches leave the up cascode more headroom at 1.5 V, so the margin of pump_mismatch_mc at ss is 0.60 points. No mirror area was added. The pump draws 370 to 389 uA from vdd, against about 185 uA before, and the PFD 259 to 302 uW at 100 MHz (development runs of its deck on the extracted pump). On the redrawn pump the extracted capacitance of the up steered node is 144 to 217 fF over vc and the corners (472 fF at ss and 1.5 V, where the up cascode leaves saturation) and that of the dn node 71 to 134 fF, both read as the node's capacitance at 1 GHz in development runs of the pin harness, and each PFD input carries 29.0 to 35.5 fF. The failure notes "Pump inputs and switch gates loaded by their routes" and "Pump well diodes had nothing to match in the layout" describe the first drawing. `make layout` draws both blocks, judges them and writes doc/layout_pump.png and doc/layout_bias.png through KLayout (scripts/layout_png.py).

## Verification time

Every run of the project is bounded by what it simulates, and signoff's bench minutes, four times the most CPU that a run of the bench took in the CI run, are the only wall clock. .ci/run prints scripts/cpu_table.py's tables of every run's time, each bench's from its own bench_cpu_seconds or from ngspice's elapsed time of a deck, of each group of runs and of the stages' wall and CPU time.

The estimate replays signoff's schedule with every run 2.2 times as long as it took here, the slowest that review machines have run the same decks, against CI's 7200 s. The spec stage's runs start in signoff's order on the configuration's -j workers, each on the first worker to fall free. Signoff starts the runs in the order of the rows, which the locked limits file sets ahead of the project's own rows, so the order of the [[bench]] entries does not change the schedule. The faults stage starts when the last spec run ends, and each fault reruns its row's bench at that row's corners on its own share of the workers, -j divided by the number of faults. The whole run is the layout stage's wall time and then the longer of that schedule and the side path, which is the CPU time of make test and the drawn blocks' configurations on their one core, all scaled by 2.2. The table names the stage and the run that end last. It fails when a run folder is not in signoff's order, when a run of the order has no folder or when a log has no readable time. The schedule leaves out signoff's drc, lvs and pex and a fault's patch and build, so the measured wall time at 2.2 times is printed beside the estimate.

The CI run of revision 906f48f, one `bash .ci/run` on a fresh clone with an empty HOME and CI=true on this 8-core machine, exited 0 after 5053 s of wall time. The table below gives its seconds of CPU a run. This machine ran the transistor loop at 10.8, 9.8 and 11.5 ms of CPU a time point at tt, ss and ff, against 8.3, 8.0 and 9.0 ms in the loop runs of revision 1f028ad, whose decks and time points were the same. The bench minutes are still four times the largest CPU of the runs of revision 1f028ad, six at a time on that machine (the loop bench 2731 s at ss, the model bench 1527 s at ff, the charge bench 1120 s).

| Bench | tt | ss | ff | Samples at tt | Source |
|---|---|---|---|---|---|
| loop | 2805 | 3235 | 2526 | | bench CPU |
| charge | 1109 | 1077 | 1164 | | bench CPU |
| model (gain part at every corner, noise part at ss) | 378 | 799 | 493 | | bench CPU |
| vco | 332 | 315 | 388 | | ngspice elapsed |
| phases | 161 | 169 | 169 | 20, at most 203 | ngspice elapsed |
| pump | 25 | 21 | 29 | 30, at most 33 | ngspice elapsed |
| rtl | 29 | | | | bench CPU |
| fault ring_degeneration_shorted (model) | 440 | 777 | 419 | | bench CPU |
| fault clockgen_tap_dropped (phases) | 135 | 115 | 153 | | ngspice elapsed |
| fault calibration_counts_n_twice (rtl) | 35 | | | | bench CPU |

| Stage | Wall (s) | CPU (s) |
|---|---|---|
| make layout | 54 | 88 |
| make test, then signoff on bias.toml and pump.toml, on one core | 1502 | 1215 |
| signoff run signoff/bowfin.toml -j 7 | 4995 | 21289 |
| of which spec | 4117 | |
| of which faults | 877 | |

The critical path is make layout and then signoff/bowfin.toml. Its spec stage ends with the loop at ss (3235 s of CPU), which starts after the vco, pump and phases runs, since signoff starts runs in the order of the rows. The faults stage took 877 s, against 1402 s in the CI run of revision 8463ce1 and 2853 s in a review's run of revision 7ed1064, because the model bench no longer runs every band's tuning curve and runs its noise part at ss alone. The table's schedule gives 10,658 s at 2.2 times the CPU, and the measured wall time gives 11,107 s, both over CI's 7200 s (pending ci_time). The loop bench at ss alone would take 7117 s at 2.2 times, so no order of the runs fits it whole.

The model bench runs in two parts, a gain part that simulates only the points the model reads and a noise part at N = 8, and every band's tuning curve is run by `make model` alone. At ff, one run at a time on this machine (`tclsh scripts/loop.tcl --stage model --corner ff` on the extracted pump and bias), the bench took 1810 s of CPU at revision 7ed1064 and 1018 s at revision 3ef363b, 510 s in the gain part and 508 s in the noise part. The Phase-domain model document (section Split of the bench) compares their figures.

The extraction costs the loop nothing in time points and almost nothing in CPU. At tt, revision aba6fc3, the transistor loop took 1399 s for 196,428 time points on the extracted pump and bias, and 1405 s for 196,431 points with the same deck on their schematics, 1.00 times the CPU a simulated microsecond against the target of 1.5. In both, 97.5% of the steps are at the largest step of 12.5 ps (100 a cycle of the output), the smallest is 0.125 ps, and the shorter steps fall at the reference source's two breakpoints, 1.5 and 6.5 ns into each period.

The loop bench decides the split before running, from figures that do not depend on the machine. The budget is 30 minutes of CPU on a machine 2.2 times slower than this one, at the CPU a time point of the transistor loop in the CI run of revision 906f48f, 10.77, 9.83 and 11.55 ms at tt, ss and ff, or 75,970, 83,233 and 70,838 points. The whole loop takes at least one time point a 12.5 ps step over its run, 185,003, 248,801 and 131,394 points for the run lengths of that CI run, so every corner takes the split without an open run on transistors; where that floor is within the budget, the open run with enable low (120 ns) gives the time points a simulated microsecond, which times the run gives the expected points. A run over 4 us takes the split too, and `make loop-whole` runs the whole loop whatever its length.

The split at ss took 1760 s of CPU in the loop run of revision fda9d2f, which shared this machine with make test, against 3235 s for the whole loop bench in the CI run of revision 906f48f: the settling run 871 s for 266,710 time points, the prepared ring's two runs about a minute of wall time (they printed no CPU time at that revision) and the two cycle runs 208 s for 16,896 points, the rest the lock point's ring runs, the model at the lock point and the pump's long case. A settling run at 50 steps a cycle of the output took 548 s for 148,694 points (loop run of revision 5bb1f35) but settled 1.3 ps further from the whole loop, so the split keeps the loop's 100 steps (failure note "Split's settling run without the loop's wire loads"). Three more cuts give the same figures from fewer time points. The phases bench takes its neighbour bands' frequencies from its band search, whose runs end at 13 ns, which time two cycles of any band down to 500 MHz: its signoff sim at tt took 15,087 time points against 20,445 in the CI run of revision 906f48f, with the same band, vc and spacing error. The charge bench no longer runs the local slope, which none of its figures reads. The calibration chord's high end and the slope's runs are sized for 0.95 of their frequency in place of 0.8.

The CI run of revision 1ad4e95, which brought the split and these cuts, exited 0 after 3854 s of wall time against 5053 s for revision 906f48f, and its CPU table gave 8377 s at 2.2 times. Two more cuts followed. The phases bench makes each secant run of the lock point its settled record (24 ns, the last 15 ns saved at 5 ps) and keeps the run that ends the secant, so it no longer reruns the ring at the vc it found: `signoff sim` of the phases bench at tt took 12,675 time points against 15,087, with the same band, a vc 0.01 mV apart and spacing_err_ps 1.34286 against 1.34254. charge_final lists its corners longest first (ff, tt, ss), so that signoff starts the charge bench's longest run first. The CI run of revision 388f40c, with both, gave 7860 s at 2.2 times; it failed its test stage only on the CPU table's test of the run order, which the next revision mends, and the machine ran the unchanged vco decks at 457, 394 and 569 s of CPU at tt, ss and ff against 321, 327 and 377 s in the run below, so the estimate moves by several hundred seconds with the machine's speed from day to day.

The charge bench then gained its held case (six vc a corner, 531 to 627 s of CPU) and its short cases lost the plus and minus 40 ps cycles (41 cycles against 51). The CI run of revision cf6c4fa, one `bash .ci/run` on a fresh clone with an empty HOME and CI=true on this machine, exited 0 after 3388 s of wall time. Its CPU table gives 7372 s at 2.2 times (7442 s from its wall time), 172 s over CI's 7200 s (pending ci_time). The spec stage ends with the charge bench at ss (1424 s of CPU), and the faults stage with the ring fault's model runs at tt and ff on one pair of workers (458 and 450 s).

| Bench | tt | ss | ff | Samples at tt | Source |
|---|---|---|---|---|---|
| loop (the split) | 1260 | 1331 | 1197 | | bench CPU |
| charge (lock point, short, held, long) | 1534 (149, 581, 577, 208) | 1424 (160, 525, 531, 191) | 1610 (178, 570, 627, 215) | | bench CPU |
| model (gain part at every corner, noise part at ss) | 362 | 752 | 461 | | bench CPU |
| vco | 321 | 327 | 377 | | ngspice elapsed |
| phases | 81 | 116 | 82 | 20, at most 100 | ngspice elapsed |
| pump | 23 | 20 | 34 | 30, at most 24 | ngspice elapsed |
| rtl | 32 | | | | bench CPU |
| fault ring_degeneration_shorted (model) | 458 | 855 | 450 | | bench CPU |
| fault clockgen_tap_dropped (phases) | 78 | 74 | 100 | | ngspice elapsed |
| fault calibration_counts_n_twice (rtl) | 38 | | | | bench CPU |

| Stage | Wall (s) | CPU (s) |
|---|---|---|
| make layout | 50 | 86 |
| make test, then signoff on bias.toml and pump.toml, on one core | 1253 | 1307 |
| signoff run signoff/bowfin.toml -j 7 | 3333 | 16,670 |

The logic's flow bench came next (the Control logic document, section Timing). The CI run of revision c2a8aff, one `bash .ci/run` on a fresh clone with an empty HOME and CI=true on this machine, exited 0 after 3824 s of wall time, and its CPU table gives 8250 s at 2.2 times against 7200 s. The flow bench took 643 s of CPU on one worker, and signoff starts it after the rtl bench and before the charge runs. In the table's schedule the spec stage ends at 6310 s (at 2.2 times) with the charge bench at ss, and the faults stage ends at 8101 s with the ring fault's model run at ff. The charge bench took 1634, 1499 and 1649 s of CPU at tt, ss and ff, against 1534, 1424 and 1610 s in the CI run of revision cf6c4fa on the same decks, and the loop bench 1455, 1453 and 1322 s against 1260, 1331 and 1197 s. signoff run signoff/bowfin.toml took 3736 s of wall and 19,312 s of CPU, and make test with the drawn blocks' configurations 1503 s of wall on one core.

Attempts that did not fit and were not kept: the charge bench at a 12.5 ps step (162 s less CPU at ff, but the short cases' charges moved by up to 0.067 fC and the gains by up to 2.6 uA); its lock point from the model's 2 ns, four-cycle runs (87 s less at ff, but vc_lock 5.4 mV lower and final_fc 15% lower); the calibration chord settled for less than 20 ns (the chord 54 to 286 ppm above its settled value at 20 ns, and an exponential fitted to earlier windows missed by 200 to 500 ppm); ngspice's ngbehavior=a in place of hsa (the same ring run within 8 fs, its analysis about 15% faster but its set-up longer); and the short cases' warm-up cut from 10 to 5 cycles (at ss and 1.5 V the charge still rose at the ninth cycle). Splitting the charge bench in two, or listing its rows first, made the replayed schedule longer. The critical path is the charge bench, which comes last because the locked rows come first, and then the ring fault's reruns of the model bench on two workers; cutting it further needs the jitter row to read a noise bench of its own (pending noise_bench) or a ring bias with a shorter lag (pending review_ring_bias), which would shorten the chord's 20 ns settle.

## Commands

The test command runs the measurement, model, loop driver and logic driver tests, and the start-up benches of the ring and the bias:

    make test

Sign-off of every bench at the typical, slow and fast corners, with the mismatch runs and the faults:

    signoff run signoff/bowfin.toml

| Command | What it runs |
|---|---|
| `make loop CORNER=tt` | signoff's loop bench outside signoff: the band, trim and lock point from short ring runs, the model at that point, the pump's long case, then the whole transistor loop, or the split where the loop would pass 30 minutes on a machine 2.2 times slower (the settling run with the behavioural ring and divider, the ring prepared at its vc, and ten reference cycles on transistors from its end, as the reference was and 0.5 ns later) |
| `make loop-whole CORNER=tt` | the same with the whole transistor loop at any corner (`--whole`); `make step_plot` draws its phase step beside the model's |
| `make model CORNER=ss` | the model's gain part over N = 5 to 8 and its noise part at N = 8 (`tclsh scripts/loop.tcl --stage model`, signoff's model bench; `--stage gain` and `--stage noise` run one part), then every band's tuning curve (`--stage curves`), written to tests/cases/ring_curves_ss.txt for the logic's testbench |
| `make rtl` | the logic's testbench under Icarus and Verilator, the reset test in Icarus, and synthesis on sky130_fd_sc_hd with its cell count |
| `make flow` | the logic through the stock OpenROAD flow on sky130hd (flow/run.tcl, signoff's flow bench), KLayout's DRC of its GDS, its timing at the slow and fast corners, and its plot doc/layout_logic.png |
| `make layout` | draws the pump and the bias with Magic into build/layout, extracts each with `signoff extract` and merges its alike fingers into build/merged (scripts/merge_fingers.tcl), runs signoff's drc, lvs and pex on each, and plots both layouts |
| `make crossings` | each block's shortest bench at the four crossings, outside CI (36 minutes on two cores at revision bea0920) |

The drivers and signoff read every bench's figures with `python3 -m measure COMMAND` from the project's root. Its commands are vco, kvco, phases, loop, agreement, cycles, charge, charge-held and charge-long, and --help after each says what it reads and prints. The measures are kept in modules by what they measure:

| Module | Measures |
|---|---|
| `measure/waves.py` | wrdata records and log figures, crossings, periods and frequency |
| `measure/loop.py` | phase error at the PFD, lock error, static phase error and its settling tail, charge and model agreement, the split's count of each fb period and correction of a step |
| `measure/spur.py` | reference spur from clk0's edges and from vc's ripple, supply power |
| `measure/ring.py` | band table, band overlap, kvco and slope deviation, phase spacing |
| `measure/charge.py` | cycle charges and offsets, charge gains and the balance of UP and DN, the held case's sweep, interval slopes and widths at the pins, pump current, reset pulses, turn-on, pulse swing, settling fit |
| `measure/__main__.py` | the command line |

A deck run outside signoff (`make loop`, `make model`, `make crossings` and the start-up benches of `make test`) takes each cell as signoff/bowfin.toml does, the merged extraction in build/merged for a cell listed there with a layout and the schematic otherwise. The pump and the bias are listed with their layouts there, so these targets simulate their merged extractions. Only the last line `SIGNOFF PASS` of signoff counts as signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| sky130A in $PDK_ROOT | device models (libs.tech/combined) and the sky130_fd_sc_hd Liberty |
| signoff | the project's sign-off (`signoff help`) |
| Magic 8.3, netgen 1.5, KLayout 0.30 | drawing (sky130A's Magic set-up and device generators), LVS and extraction under signoff, and the layout plots through KLayout's Python module in $PYTHON_EXE |
| Icarus Verilog 13, Verilator 5.046 | the logic's testbench and reset test |
| Yosys with read_slang | synthesis of the logic |
| OpenROAD and OpenROAD-flow-scripts in $FLOW_HOME | the logic's placement, clock tree, routing and timing (flow/) |
| Tcl 8.6 with tcllib | drivers (scripts/loop.tcl, scripts/model.tcl, scripts/charge.tcl, scripts/rtl.tcl, scripts/crossings.tcl, flow/run.tcl) |
| Python 3.11 with NumPy, SciPy, pytest | measurements (measure/), the model (model/) and tests |

.ci/run installs the Debian and PyPI packages and draws and judges the layouts (`make layout`). It then runs `make test` and `signoff run` on the drawn blocks' configurations (pump and bias) one after another on one core, beside `signoff run signoff/bowfin.toml` on the other cores, so that no more simulations run at once than there are cores. It prints signoff/pending, the CPU table of the run (scripts/cpu_table.py) and the test log, and fails on SIGNOFF FAIL of any configuration, a failed test or a CPU table that cannot be made.

## Pending

signoff/pending lists every row that is measured and not met, and every part of the specification that is not built yet. In short:

* The model stage's bandwidth, peaking and tau_slow leave out the ring's lag behind vc and vc's whole capacitance, which the model's phase step now has (model_ring_lag).
* On the redrawn pump the net charge at zero offset (0.54 to 1.13 fC at the lock point, up to 4.1 fC over vc on the filter), the slope against offset with vc held at the pump's pin and the balance of the filter's UP and DN gains miss their rows. The slope's excess near zero comes from the steered node's recovery through its switch and from the drawing's couplings between signal nets (failure note "Pump charge slope steep near zero offset on the drawn pump"), and it is not mended yet. Read with vc held, the turn-on and the reset pulse's length, margin and swing are met.
* CI is not yet shown to fit its 120 minutes on a machine 2.2 times slower than the one of these runs (section Verification time): the CI run of revision c2a8aff gives 8250 s at 2.2 times against 7200 s, with the flow bench's 643 s of CPU now in its spec stage, and the CI run of revision cf6c4fa gave 7372 s, its critical path through the charge bench, which now runs the held case, and then the ring fault's reruns of the model bench at tt and ff, and the same decks move the estimate by several hundred seconds from day to day with the machine's speed. The ring fault reruns the model bench's noise part at ss, because the locked jitter row reads the model bench.
* The datasheet and the remaining plots (`make datasheet`) are not built.

## Documents

* doc/design_review.rst, the review findings and the test or run that covers each.
* doc/logic.rst, the reference of the control logic.
* doc/model.rst, the phase-domain model, its inputs and equations.
* doc/charge_bench.rst, the charge bench and its definitions.
* doc/crossings.rst, the crossing runs and their figures.
* doc/failures/, one note for each design failure met, with its cause and fix.
