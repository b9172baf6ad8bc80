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

Every bench of signoff/bowfin.toml simulates the merged extractions of the drawn pump and bias beside the schematics of the other blocks, which carry junction areas and estimated wire loads. The first table below is from the CI run of revision 6cf8d89, one `bash .ci/run` on a fresh clone with an empty HOME and CI=true, on a machine with 8 cores, which ran `signoff run signoff/bowfin.toml -j 7` while the pump and bias were still simulated as schematics, as its Source column says; the pump and the PFD have been redesigned since, and the CI run of this revision prints every row on the extraction. The CI run of revision 8463ce1 gave the same figures. The rtl figures are also from `make rtl` under Icarus 13 and Verilator 5.046. The charge bench's rows, in the second table, are from runs of the charge bench on the extractions at revision bea0920 (`tclsh scripts/charge.tcl --corner C`), and the loop on the extractions was run at ss at revision e4ec8f1, before the PFD's up and dn edges were matched at the pump's pins.

| Row | Limit | tt | ss | ff | Run | Source | Status |
|---|---|---|---|---|---|---|---|
| range_low, f_low_mhz | at most 500 MHz | 309.3 | 217.0 | 458.5 | CI run | schematic | met |
| range_high, f_high_mhz | at least 800 MHz | 1104.9 | 834.9 | 1514.7 | CI run | schematic | met |
| band_overlap, overlap_pct | at least 10% | 34.9 | 15.8 | 49.5 | CI run | schematic | met |
| pump_mismatch, mismatch_pct | at most 2% | 0.50 | 1.37 | 0.52 | CI run | schematic | met |
| pump_mismatch_mc, mismatch_pct | at most 2% | 1.28 worst of 30 | | | CI run | schematic | met |
| pump_junction, junction_ua | at most 1 uA | 0.0006 | 0.12 | 0.0008 | CI run | schematic | met |
| phase_spacing, spacing_err_ps | at most 10 ps | 1.27 | 1.97 | 0.50 | CI run | schematic | met |
| phase_spacing_mc, spacing_err_ps | at most 10 ps | 5.39 worst of 20 | | | CI run | schematic | met |
| lock_typical, lock_error_ps | at most 50 ps | 10.7 | | | CI run | schematic | met |
| lock_corners, lock_error_ps | at most 50 ps | 10.7 | 27.9 | 6.4 | CI run | schematic | met |
| static_phase_error, spe_ps | at most 30 ps | refused, tail 3.6 ps to go | refused, tail 10.7 ps to go | 6.31 | CI run | schematic | pending (tt, ss) |
| static_phase_error_stretch, spe_ps | at most 15 ps (stretch) | refused | refused | 6.31 | CI run | schematic | printed |
| reference_spur, spur_dbc | at most -35 dBc | -82.1 | -85.0 | -87.4 | CI run | schematic | met |
| reference_spur_stretch, spur_dbc | at most -40 dBc (stretch) | -82.1 | -85.0 | -87.4 | CI run | schematic | met |
| power, power_mw | at most 10 mW | 7.20 | | | CI run | schematic | met |
| model_agreement, agreement_pct | at most 20% | 28.7 | 54.0 | 16.0 | CI run | model against schematic | pending (tt, ss) |
| bandwidth_low, bw_min_mhz | at least 3 MHz | 4.04 | 3.46 | 3.86 | CI run | model | met |
| bandwidth_high, bw_max_mhz | at most 6 MHz | 4.16 | 4.22 | 4.16 | CI run | model | met |
| peaking, peaking_db | at most 1.5 dB | 0.75 | 0.68 | 0.95 | CI run | model | met |
| jitter, jitter_ps (estimate) | at most 12 ps at ss | (10.9) | 9.16 | (12.9) | CI run | model | met |
| logic_bench, failures | 0 | 0 | | | CI run | RTL | met |
| logic_cases, cases | at least 6 | 14 | | | CI run | RTL | met |
| logic_reset, reset_unknowns | 0 | 0 | | | CI run | RTL | met |
| setup_slack, hold_slack, route_violations | | | | | | | pending, flow not built |

The project's own rows hold the pump switching budget of the architecture (section Pump headroom and switching) on the charge bench, and the loop's settled charge against the bench's. The charge figures are from the charge runs of revision bea0920 on the extracted pump and bias.

| Row | Limit | tt | ss | ff | Run | Source | Status |
|---|---|---|---|---|---|---|---|
| charge_final, final_fc | at most 0.3 fC | 0.513 | 0.974 | 0.837 | charge run | extracted pump and bias | pending |
| charge_over_vc, worst_fc | at most 0.3 fC | 1.01 | 3.67 | 2.29 | charge run | extracted pump and bias | pending |
| charge_slope, slope_err_pct | at most 10% | 109 | 304 | 69.9 | charge run | extracted pump and bias | pending |
| charge_settling, settle_fc | at most 0.05 fC | 0.0014 | 0.0020 | 0.0032 | charge run | extracted pump and bias | met |
| charge_startup, excess_fc | at most 2 fC | 0.117 | 0.332 | 0.509 | charge run | extracted pump and bias | met |
| switch_turn_on, turn_on_ps | at most 150 ps | 1076 | 1156 | 1054 | charge run | extracted pump and bias | pending |
| reset_pulse_length, reset_pulse_ps | at most 250 ps | 193.0 | 240.8 | 142.0 | charge run | extracted pump and bias | met |
| reset_pulse_margin, reset_margin_ps | at least 20 ps | -893 | -929 | -919 | charge run | extracted pump and bias | pending |
| reset_pulse_swing, reset_swing_pct | at least 90% | 100.4 | 100.4 | 100.1 | charge run | extracted pump and bias | met |
| charge_agreement, charge_agreement_pct | at most 20% | not measured | not measured | 42.8 | CI run | schematic | pending |

The turn-on is read against each path's DC current. In the bench's 1 ns offset cycles the leading steered node follows vc's ramp on C2 and takes Cs_up / (1.0 pF + Cs_up) of the current, so the up current levels off at 82 to 86% of its DC current and crosses 90% only near the pulse's end, as the failure note "Pump charge gain short by the steered nodes' share of vc's step" explains. With the pump's pins driven through 50 ohm, each switch reached 90% of its DC current within 37 to 97 ps at its first pulse (failure note "Pump dummy follower trailed vc after a long pulse"). Before the redesign, on the same extraction at tt, the PFD's pulse was a runt whose lower peak reached 57.5% of vdd at the pump's pins, and the long case's charge gain near lock was 1.67 uA against 46 uA.

The loop on the extracted pump and bias at ss (loop run of revision e4ec8f1):

| Figure | ss | Source |
|---|---|---|
| lock_error_ps | 8.87 | extracted pump and bias |
| spe_ps | refused, first and last ten cycles 1.36 ps apart (about 8.0 ps), fitted tail -16.1 ps to go with 957 ns | extracted pump and bias |
| spur_dbc | -85.6 | extracted pump and bias |
| power_mw (at ss) | 6.54 | extracted pump and bias |
| agreement_pct | 56.5 | model against extracted pump and bias |
| run length, run_us | 3.09 | |
| ngspice CPU of the transistor loop (s), time points | 1876, 259,683 | |

The model bench at ff on the extractions (model run of revision bea0920) gave bw_min_mhz 3.85, bw_max_mhz 4.15, peaking_db 0.96 and a spur estimate of -59.4 dBc.

Other figures of the CI run of revision 6cf8d89:

| Figure | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|
| pump current at trim 24, icp_ua | 49.9 | 50.4 | 49.9 | CI run | schematic |
| leakage into vc with UP and DN off, leak_na | 0.0074 | 0.26 | 0.0080 | CI run | schematic |
| band, trim and lock-point vc of the loop and charge benches | 2, 22, 0.884 V | 0, 34, 1.088 V | 7, 16, 1.072 V | CI run | the logic's search on short ring runs |
| pump's fitted time constant, tau_ns | 0.10 (every cycle after the first is final) | 99.2 | 32.9 | CI run | schematic |
| trim at N = 5, 6, 7, 8 | 21, 20, 20, 22 | 30, 30, 32, 34 | 13, 15, 16, 14 | CI run | model |
| band at N = 5, 6, 7, 8 | 8, 5, 3, 2 | 4, 2, 1, 0 | 15, 12, 9, 6 | CI run | model |
| lock_time_us | 2.33 | 3.31 | 1.65 | CI run | model |
| spur_dbc estimate | -80.1 | -71.9 | -74.0 | CI run | model |
| slowest closed-loop time constant, tau_slow_us | 0.422 | 0.576 | 0.294 | CI run | model |
| jitter of the ring's bias, ring, pump, resistor (ps, estimate) | 10.8, 1.22, 0.46, 0.44 | 8.93, 1.90, 0.48, 0.40 | 12.8, 1.15, 0.40, 0.43 | CI run | model |
| free-running offset before closing (ppm) | 1034 | 2511 | 174 | CI run | schematic |
| run length chosen before running, run_us | 2.31 | 3.09 | 1.62 | CI run | schematic |
| fitted tail of the phase error (left to go, time constant) | -3.6 ps, 569 ns | -10.7 ps, 770 ns | settled | CI run | schematic |
| long case's final charge at the loop's vc, charge_final_fc | -0.236 | -0.843 | -0.575 | CI run | schematic |
| long case's charge gain near lock, long_icp_ua | 72.4 | 56.0 | 74.7 | charge run of bea0920 | extracted pump and bias |
| ngspice CPU time of the transistor loop (s), time points | 1047, 196,294 | 1253, 259,636 | 862, 149,734 | CI run | schematic |
| synthesised cells on sky130_fd_sc_hd | 1701 | | | make rtl | yosys |

The pump bench runs at trim 24, with mismatch_pct and junction_ua taken over vc 0.3 to 1.5 V and icp_ua at vdd/2, and its 30 mismatch samples at tt. The charge bench runs at the band, trim and lock point that the loop bench finds, and its short cases over vc 0.3 to 1.5 V. At ff the logic's search on the short ring runs picks band 7 with trim 16, where the model's interpolated curves pick band 6 with trim 14. There bands 6 and 7 run at 829 and 777 MHz at half supply, 9 and 8 counts of 256 from the target, so the small difference between the two kinds of ring run decides the neighbour.

The jitter is an estimate from the ring's impulse sensitivity function and from .noise of the devices at their bias points, with the reference taken as an ideal clock with real edges. ngspice's devices are silent in transient, so no figure here is measured random jitter. spur_dbc of the loop is the 100 MHz component of the phase of clk0's rising edges over the last 20 reference cycles. The static phase error is refused at tt and ss because a constant and one exponential fitted to the last microsecond of the phase error leave more than 1 ps to go, and the loop bench then prints spe_unsettled_ps and the fitted tail in its place. The other loop figures at tt and ss (lock_error_ps, spur_dbc, power_mw, agreement_pct) are read from that same window, which the measurement did not accept as settled, so they describe a loop still creeping by a few picoseconds. At ff the window was accepted. The tail is the ring's own creep after start, which the failure note "Ring frequency creeping after start" describes. The ring and its taps draw 4.4 mW at 802 MHz at tt (a development run of the clock generator in band 2 at vc = 0.9 V), over the 3 mW share of the power budget, although the loop's power row is met.

The crossings of the specification's ranges were run once with `make crossings` at revision bea0920, on the extractions of the pump and bias. The pump, vco, phases, bias start-up and ring start-up benches meet their rows at all four crossings. The charge bench's short cases miss the net charge, slope, turn-on and reset margin at every crossing, as at the corners, and the reset pulse is full swing and at most 250 ps at all four, as the Crossings document records.
## Layout

The pump and the bias are drawn by layout/bowfin_pump.tcl and layout/bowfin_bias.tcl, and judged by signoff in their own configurations, signoff/pump.toml and signoff/bias.toml, which hold the pump alone with a 20 uA reference from the bench, and the bias into a diode equal to the pump's reference. The benches of those configurations simulate the extraction with wiring capacitance (parasitics "c"), in which the alike fingers of each device are merged into one device with m and mult (scripts/merge_fingers.tcl), so that the kit's mismatch draws the spread of all its fingers. The merged netlist is what signoff's lvs matches and its spec benches simulate. A short case of the charge bench at tt took 108 s on it against about 600 s on the 967 transistors of the flat extraction, and the pump bench gives the same nominal figures on both (mismatch 1.3833% at ss).

The pump's figures below are from `make layout` (signoff's drc, lvs and pex) and `signoff sim signoff/pump.toml pump --corner C -j 1` (with 30 samples at each corner) at revision bea0920, whose drawing is that of the two-stage follower (d8ad8d8), and the bias's from `signoff sim signoff/bias.toml bias -j 3` at revision 9f99a19, whose drawing is unchanged.

| Block | Area (um2) | Size (um) | DRC | LVS |
|---|---|---|---|---|
| bowfin_pump | 144,200 | 248.8 x 579.6 | 0 errors | match |
| bowfin_bias | 7,136 | 106.7 x 66.9 | 0 errors | match |

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| pump_mismatch, mismatch_pct | at most 2% | 0.467 | 0.972 | 0.492 | extracted pump | met |
| pump_mismatch_mc, mismatch_pct (worst of 30) | at most 2% | 1.065 | 1.400 | 1.280 | extracted pump | met |
| pump_junction, junction_ua | at most 1 uA | 0.00082 | 0.080 | 0.00070 | extracted pump | met |
| bias_current, iref_ua | 14 to 26 uA | 19.44 | 15.45 | 24.42 | extracted bias | met |

The pump's dummy follower is a folded cascode with complementary low-threshold input pairs, which drives a class A output stage with a 1 pF Miller capacitor into 5 pF of hold capacitance, and its up switches' p halves are twice as wide as before. The mismatch at ss fell from 1.383% (worst of 30, 1.958%) on the first drawing to 0.972% (1.400%), because the wider switches leave the up cascode more headroom at 1.5 V, so the margin of pump_mismatch_mc at ss is 0.60 points. No mirror area was added. The pump draws 370 to 389 uA from vdd, against about 185 uA before, and the PFD 259 to 302 uW at 100 MHz (development runs of its deck on the extracted pump). On the redrawn pump the extracted capacitance of the up steered node is 144 to 217 fF over vc and the corners (472 fF at ss and 1.5 V, where the up cascode leaves saturation) and that of the dn node 71 to 134 fF, both read as the node's capacitance at 1 GHz in development runs of the pin harness, and each PFD input carries 29.0 to 35.5 fF. The failure notes "Pump inputs and switch gates loaded by their routes" and "Pump well diodes had nothing to match in the layout" describe the first drawing. `make layout` draws both blocks, judges them and writes doc/layout_pump.png and doc/layout_bias.png through KLayout (scripts/layout_png.py).

## Verification time

Every run of the project is bounded by what it simulates, and signoff's bench minutes, four times the most CPU that a run of the bench took in the CI run, are the only wall clock. .ci/run prints scripts/cpu_table.py's table of every run's time, each bench's from its own bench_cpu_seconds or from ngspice's elapsed time of a deck, with the stages' CPU and an estimate of the whole run on a slower machine.

The CI run of revision 8463ce1, one `bash .ci/run` on a fresh clone with an empty HOME and CI=true on the same 8-core machine, took 3133 s of wall time and gave every figure of the tables above as the run of 6cf8d89 did. The table below gives its seconds of CPU a run.

| Bench | tt | ss | ff | Samples at tt | Source |
|---|---|---|---|---|---|
| pump | 1.1 | 1.1 | 3.8 | 30, 35 in all | ngspice elapsed |
| vco | 173 | 163 | 183 | | ngspice elapsed |
| phases | 72 | 75 | 82 | 20, 1393 in all, at most 75 | ngspice elapsed |
| charge | 527 | 472 | 582 | | bench CPU |
| loop | 1183 | 1374 | 1044 | | bench CPU |
| model | 664 | 659 | 790 | | bench CPU |
| rtl | 27 | | | | bench CPU |
| fault ring_degeneration_shorted (model) | 687 | 656 | 743 | | bench CPU |
| fault clockgen_tap_dropped (phases) | 59 | 56 | 83 | | ngspice elapsed |
| fault calibration_counts_n_twice (rtl) | 27 | | | | bench CPU |
| pump.toml, pump on the merged extraction | 1.7 | 1.3 | 4.9 | 30, 51 in all | ngspice elapsed |
| bias.toml, bias | 0.3 | 0.3 | 0.4 | | ngspice elapsed |

| Stage | Wall (s) | CPU (s) |
|---|---|---|
| make layout | 51 | 85 |
| make test, then signoff on bias.toml and pump.toml, on one core | 517 | 537 |
| signoff run signoff/bowfin.toml -j 7 | 3079 | 12371 |
| of which spec | 1676 | |
| of which faults | 1402 | |

The critical path is make layout and then signoff/bowfin.toml. Its spec stage ends with the loop at ss, the longest run (1374 s of CPU), which starts after about 300 s of vco, pump and phases runs, since signoff starts runs in the order of the rows. Its faults stage waits for the ring fault's three model runs, which run two at a time because signoff gives each of the three faults 7 // 3 = 2 cores. At 3.5 times the CPU the run would take about 10,950 s (183 minutes) from its measured wall time, and 15,990 s from the table's list-scheduling bound, against CI's 7200 s, so it does not fit a machine 3.5 times slower than this one (see Pending). The other bench minutes are four times the larger CPU of the run of 6cf8d89 (3426 s of wall time). This machine ran the tt loop deck at 4.7 ms of CPU a time point in the run of 8463ce1 (915 s for 196,294 points), against 2.36 ms on the machine of the earlier loop runs, so it is itself about twice as slow as that one.

With the extractions of the pump and bias in every bench, development runs gave these seconds of CPU a run: the charge bench 1061, 934 and 1099 s at tt, ss and ff (charge runs of revision bea0920), the loop bench 2382 s at ss (loop run of revision e4ec8f1), of which the transistor loop took 1876 s for 259,683 time points against 1253 s for 259,636 points on the schematic pump, 1.50 times the CPU a simulated microsecond, the model bench 1358 s at ff against 790 s (model run of revision bea0920), and the pump bench 24.7 s a run at tt against 1.1 s. The bench minutes of those benches are four times these figures, and the CI run of this revision prints the whole table.

## Commands

The test command runs the measurement, model, loop driver and logic driver tests, and the start-up benches of the ring and the bias:

    make test

Sign-off of every bench at the typical, slow and fast corners, with the mismatch runs and the faults:

    signoff run signoff/bowfin.toml

| Command | What it runs |
|---|---|
| `make loop CORNER=tt` | the band, trim and lock point from short ring runs, the model at that point, the pump's long case and the whole transistor loop in ngspice, outside signoff |
| `make model CORNER=ss` | the model's block benches and the fit, and writes tests/cases/ring_curves_ss.txt for the logic's testbench |
| `make rtl` | the logic's testbench under Icarus and Verilator, the reset test in Icarus, and synthesis on sky130_fd_sc_hd with its cell count |
| `make layout` | draws the pump and the bias with Magic into build/layout, extracts each with `signoff extract` and merges its alike fingers into build/merged (scripts/merge_fingers.tcl), runs signoff's drc, lvs and pex on each, and plots both layouts |
| `make crossings` | each block's shortest bench at the four crossings, outside CI (36 minutes on two cores at revision bea0920) |

The drivers and signoff read every bench's figures with `python3 -m measure COMMAND` from the project's root. Its commands are vco, kvco, phases, loop, agreement, charge and charge-long, and --help after each says what it reads and prints. The measures are kept in modules by what they measure:

| Module | Measures |
|---|---|
| `measure/waves.py` | wrdata records and log figures, crossings, periods and frequency |
| `measure/loop.py` | phase error at the PFD, lock error, static phase error and its settling tail, charge and model agreement |
| `measure/spur.py` | reference spur from clk0's edges and from vc's ripple, supply power |
| `measure/ring.py` | band table, band overlap, kvco and slope deviation, phase spacing |
| `measure/charge.py` | cycle charges and offsets, charge gains, slope error, pump current, reset pulses, turn-on, pulse swing, settling fit |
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
| Tcl 8.6 with tcllib | drivers (scripts/loop.tcl, scripts/model.tcl, scripts/charge.tcl, scripts/rtl.tcl, scripts/crossings.tcl) |
| Python 3.11 with NumPy, SciPy, pytest | measurements (measure/), the model (model/) and tests |

.ci/run installs the Debian and PyPI packages and draws and judges the layouts (`make layout`). It then runs `make test` and `signoff run` on the drawn blocks' configurations (pump and bias) one after another on one core, beside `signoff run signoff/bowfin.toml` on the other cores, so that no more simulations run at once than there are cores. It prints signoff/pending, the CPU table of the run (scripts/cpu_table.py) and the test log, and fails on SIGNOFF FAIL of any configuration, a failed test or a CPU table that cannot be made.

## Pending

signoff/pending lists every row that is measured and not met, and every part of the specification that is not built yet. In short:

* The static phase error is refused as unsettled at tt and ss, because the ring's frequency creeps for microseconds after it starts. The off bottom plates of its band bank float and are pumped by the swing. A fix (a resistor per bit to a held level on the bank's bottom plates, commit 4fcfd74 with e103403 and 48d1b44) met the vco and phases rows at every corner and is not on main yet.
* model_agreement misses at tt and ss (28.7% and 54.0% in the CI run of 6cf8d89, 56.5% at ss on the extraction). The transistor phase answers the first resets one to two reference cycles later than the model, and the ring's creep is not in the model.
* On the redrawn pump the net charge at zero offset (0.51 to 0.97 fC at the lock point, up to 3.7 fC over vc), the slope and the turn-on miss their rows, and with them the reset pulse's margin over the turn-on. The slope and the turn-on are held back by the charge that the steered nodes take from vc's step on C2, which the follower cannot undo. The reset pulse's length and swing are met.
* The CI run of revision 8463ce1 would take about 183 minutes on a machine 3.5 times slower than the one it ran on, against CI's 120 (section Verification time), and the loop on the extraction takes more. The loop at ss and the ring fault's model runs, two at a time, set its length.
* The logic's OpenROAD flow, the datasheet and the remaining plots (`make datasheet`) and the split run for a corner over 4 us are not built.

## Documents

* doc/design_review.rst, the review findings and the test or run that covers each.
* doc/logic.rst, the reference of the control logic.
* doc/model.rst, the phase-domain model, its inputs and equations.
* doc/charge_bench.rst, the charge bench and its definitions.
* doc/crossings.rst, the crossing runs and their figures.
* doc/failures/, one note for each design failure met, with its cause and fix.
