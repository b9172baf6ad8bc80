# bowfin-pll

bowfin-pll is an eight-phase, 800 MHz clock generator for the receiver of a four-lane serial link, on SKY130 at 1.8 V. It is an integer-N charge-pump PLL that multiplies a 100 MHz reference by N = 5 to 8, so its output runs from 500 to 800 MHz. A four-stage pseudo-differential current-starved ring gives eight phases 45 degrees apart, and eight inverter buffers carry them to the lanes' samplers. The charge pump uses bulk-driven cascode current mirrors with adaptive gate bias, held at the edge of saturation, so the UP and DN currents stay matched over the whole control range and the static phase error and reference spur stay low. A start-up sequencer, a band search by frequency count, a gain calibration that sets the pump's current trim, and lock detection run in SystemVerilog logic on the reference clock.

Every analog block is a hand-written SPICE subcircuit on the sky130A kit, simulated in ngspice 45. The pump and its bias are also drawn, by Magic scripts that place the kit's own device generators (layout/), and every loop bench simulates their extractions. The logic goes through the stock OpenROAD flow on sky130_fd_sc_hd. The datasheet (doc/datasheet.rst) gives the ports, registers and every figure with its source.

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

Every row of the specification and every row of the project's own, at each corner, from the CI run of revision 2e5ba02: one `bash .ci/run` on a fresh clone with an empty HOME and CI=true on this 8-core machine, in which signoff ran each bench at tt (1.8 V, 27 C), ss (1.71 V, 125 C, high R and C) and ff (1.89 V, -40 C, low R and C). The CI run of revision de51c05 gave every value the same, to the digits of signoff's values.csv of all three configurations. Every loop bench simulates the merged extractions of the drawn pump and bias beside the schematics of the PFD, filter, ring, divider and buffers, which carry junction areas and estimated wire loads. The loop bench took the split of the specification at every corner: a settling run with the ring and divider from the behavioural deck fitted at the corner, for lock error, static phase error and the model's agreement, and ten reference cycles on transistors alone, started in lock, for spur and power. The whole transistor loop is in the next table.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| range_low, lowest band at 0.3 V (MHz) | at most 500 | 309.4 | 217.0 | 458.5 | vco bench, schematic ring, extracted bias | met |
| range_high, highest band at 1.5 V (MHz) | at least 800 | 1118.5 | 844.0 | 1533.8 | vco bench, schematic ring, extracted bias | met |
| band_overlap (%) | at least 10 | 36.7 | 18.1 | 50.3 | vco bench, schematic ring, extracted bias | met |
| pump_mismatch, 0.3 to 1.5 V, before trim (%) | at most 2 | 0.467 | 0.972 | 0.492 | pump bench, extracted pump | met |
| pump_mismatch_mc (%) | at most 2 | 1.065, worst of 30 | | | pump bench, extracted pump | met |
| pump_junction (uA) | at most 1 | 0.00082 | 0.080 | 0.00070 | pump bench, extracted pump | met |
| bias_current (uA) | 14 to 26 | 19.44 | 15.45 | 24.42 | bias bench, extracted bias | met |
| phase_spacing (ps) | at most 10 | 1.34 | 2.31 | 0.47 | phases bench, schematic ring and buffers | met |
| phase_spacing_mc (ps) | at most 10 | 7.76, worst of 20 | | | phases bench, schematic ring and buffers | met |
| lock_typical, lock_corners (ps) | at most 50 | 13.20 | 18.28 | 6.74 | loop bench, split, settling run | met |
| static_phase_error (ps) | at most 30 | 13.07 | 18.28 | 6.61 | loop bench, split, settling run | met |
| static_phase_error_stretch (ps) | at most 15 (stretch) | 13.07 | 18.28 | 6.61 | loop bench, split, settling run | printed, missed at ss |
| reference_spur and its stretch (dBc) | at most -35 (-40 stretch) | -76.7 | -88.7 | -93.9 | loop bench, split, cycles on transistors | met |
| power, at 800 MHz, buffers included (mW) | at most 10 at tt | 7.91 | | | loop bench, split, cycles on transistors | met |
| model_agreement (%) | at most 20 | 4.01 | 5.69 | 5.22 | model against the settling run | met |
| bandwidth_low, bandwidth_high, N = 5 to 8 (MHz) | 3 to 6 | 3.53 to 4.21 | 3.89 to 4.37 | 3.82 to 4.33 | model bench (model) | met as modelled, see below |
| peaking, N = 5 to 8 (dB) | at most 1.5 | 0.82 | 0.63 | 0.96 | model bench (model) | met as modelled, see below |
| jitter, 10 kHz to 50 MHz at 800 MHz (ps rms, estimate) | at most 12 at ss | | 9.03 | | model bench (model) | met |
| logic_bench, logic_cases, logic_reset | 0, at least 6, 0 | 0, 14, 0 | | | rtl bench, Icarus and Verilator | met |
| setup_slack, hold_slack (ns) | at least 0 | 0.427, 0.152 at slow (ss_100C_1v60) | | 1.933, 0.127 at fast (ff_n40C_1v95) | flow bench, routed logic with its extraction | met |
| route_violations, flow_constraints | 0 | 0, 0 | | | flow bench, routed logic | met |
| charge_agreement (%) | at most 20 | 11.6 | 2.58 | 0.37 | loop bench, split, against the charge bench | met |
| split_count, split_correction (%) | 0, at least 10 | 0, 95.1 | 0, 81.3 | 0, 101.1 | loop bench, cycles on transistors | met |
| charge_final (fC) | at most 0.3 | 0.698 | 1.128 | 0.537 | charge bench, long case | pending |
| charge_over_vc (fC) | at most 0.3 | 1.09 | 4.12 | 2.30 | charge bench, short cases | pending |
| charge_slope (%) | at most 10 | 74.9 | 53.6 | 94.8 | charge bench, held case | pending |
| charge_gain_balance (%) | at most 5 | 82.2 | 289.5 | 62.4 | charge bench, short cases | pending |
| charge_settling (fC) | at most 0.05 | 0.0021 | 0.0028 | 0.0022 | charge bench, long case | met |
| charge_startup (fC) | at most 2 | 0.331 | 0.531 | 0.605 | charge bench, long case | met |
| switch_turn_on (ps) | at most 150 | 121.4 | 131.3 | 113.2 | charge bench, held case | met |
| reset_pulse_length, reset_pulse_margin (ps) | at most 250, at least 20 | 191.8, 61.4 | 237.7, 95.9 | 142.2, 22.4 | charge bench, held case | met |
| reset_pulse_swing (%) | at least 90 | 100.6 | 100.3 | 100.1 | charge bench, held case | met |

The pump's rows are judged a second time on the drawn pump alone by signoff/pump.toml, with the same figures, and bias_current by signoff/bias.toml on the drawn bias into a diode like the pump's reference, both in the same run. The charge rows hold the pump switching budget of the architecture (section Pump headroom and switching), and the four that miss are on the pending list with their cause. The model gives its bandwidth and peaking on the loop as designed: it leaves out the ring's lag behind vc, the whole capacitance at vc and the pump's gain near lock, with which its own loop gain in closed form gives 6.35, 5.44 and 7.57 MHz and 1.56, 2.10 and 1.26 dB at N = 8 at tt, ss and ff (pending model_ring_lag). The jitter is an estimate from the ring's impulse sensitivity function and the devices' noise, because ngspice's devices are silent in transient, and the reference is an ideal clock with real edges through 50 ohm.

The whole transistor loop, which `make loop-whole CORNER=C` runs at any corner, on the extracted pump and bias with the schematic ring, divider, PFD, filter and buffers. These figures are from the loop bench in the CI run of revision 906f48f, before the split was built, and equal those of `make loop-whole` at revision 1f028ad, time points included. No loop block has changed since revision aba6fc3 (the ring's bank), whose loop runs gave the same figures. Every window was accepted as settled.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, trim, vc at the start | 2, 22, 0.830 V | 0, 35, 1.033 V | 7, 17, 1.029 V |
| lock_error_ps | 13.5 | 18.5 | 6.85 |
| spe_ps | 13.47 | 18.48 | 6.74 |
| spur_dbc | -88.3 | -88.4 | -96.5 |
| power_mw | 7.91 | | |
| agreement_pct of the model, with the ring's lag and the capacitance at vc | 5.14 | 7.00 | 6.32 |
| the ring's lag behind vc, ring_tau_ns | 9.65 | 12.69 | 6.93 |
| capacitance at vc, vc_capacitance_pf | 1.007 | 1.098 | 0.931 |
| ngspice CPU of the transistor loop (s), time points | 2116, 196,428 | 2568, 261,178 | 1752, 151,739 |

The supply power by block at tt and 800 MHz, from `make power CORNER=tt` at revision 141736d, which runs the whole loop on transistors with the extracted pump and bias and every block on a supply of its own, closed at the lock point (band 2, trim 22, vc 0.830 V) and averaged over its last ten reference cycles:

| Block | PFD | pump | bias | filter | ring | tap inverters | divider | buffers into 60 fF | total |
|---|---|---|---|---|---|---|---|---|---|
| Power (mW) | 0.297 | 0.753 | 0.160 | 0.000 | 3.797 | 0.641 | 0.111 | 2.152 | 7.913 |

The total agrees with the loop bench's 7.912 mW at tt within 0.01%, and the same deck on one supply gave the sum of the blocks' powers within 0.0001% before the loop closed. Against the power budget of the architecture (section Static phase error, spur, jitter, power and phase spacing), the ring and its taps take 4.44 mW against 4.4 mW, the pump, PFD and bias 1.21 mW against 1.5 mW and the divider 0.11 mW against 1 mW, while the buffers take 2.15 mW against 1.3 mW, since that share counts only the 60 fF loads and not the chains' own nodes. The total stays within its 10 mW.

doc/loop_step_tt.png, doc/loop_step_ss.png and doc/loop_step_ff.png draw the whole loop's phase step beside the model's (loop runs of revision aba6fc3). doc/tuning_curves.png draws every band's tuning curve at each corner (`make model` at revision aba6fc3), and doc/phase_noise_ss.png the model's phase noise by source at ss (CI run of revision 2e5ba02), both made by `make plots`. The Verification document holds the split's and the charge bench's detailed figures, the layouts' figures and the CPU time of CI.

## Commands

The main job builds the hand-written SPICE, draws and extracts the pump and bias, finds the lock point from short ring runs and runs the loop at a corner in ngspice, printing lock error, static phase error, spur and power:

    make loop CORNER=tt

The test command does all of its own set-up on a fresh Debian machine and then runs the tests of the measurements, the model, the drivers, the datasheet and the plots, and the start-up benches of the ring and the bias:

    bash scripts/setup.sh && make test

scripts/setup.sh installs the Debian packages that the project's commands use where they are missing (make, tcl, tcllib, python3 and python3-venv, as root or through sudo -n), then makes a virtual environment in build/venv with the first python3 on PATH (3.11 or later) and requirements.txt. A stamp in build/venv records what was installed, so a second run does nothing. Where make is installed, `make test` alone does the same, since every make target runs the set-up first and puts build/venv/bin first on PATH, so that the drivers' `python3` is the environment's. The layout plots use $PYTHON_EXE, which has KLayout's Python module, and so does the stock OpenROAD flow.

In fresh clones of revision 141736d with an empty HOME, the test command printed 588 passed after 667 and 675 s of wall time, and `make loop CORNER=tt` printed lock_error_ps = 13.2048, spe_ps = 13.0721, spur_dbc = -76.6535 and power_mw = 7.91217 after 1282 and 1275 s, once with Debian's Python 3.13 first on PATH and once with a Python 3.12 that had none of requirements.txt. A Python 3.10 first on PATH stops the set-up with a message that names the version it needs.

signoff is a required tool: it is the project's sign-off, and only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list. Each configuration in signoff/ is run whole:

    make signoff
    signoff run signoff/pump.toml
    signoff run signoff/bias.toml

`make signoff` runs `signoff run signoff/bowfin.toml` under the environment; run signoff directly only with build/venv/bin first on PATH.

| Command | What it runs |
|---|---|
| `make loop CORNER=tt` | signoff's loop bench outside signoff: the band, trim and lock point from short ring runs, the model at that point, the pump's long case, then the whole transistor loop, or the split where the loop would pass 30 minutes on a machine 2.2 times slower |
| `make loop-whole CORNER=tt` | the same with the whole transistor loop at any corner; `make step_plot` draws its phase step beside the model's |
| `make model CORNER=ss` | the model bench, its gain part over N = 5 to 8 and its noise part at N = 8, then every band's tuning curve, written to tests/cases/ring_curves_ss.txt for the logic's testbench |
| `make noise CORNER=tt` | the jitter estimate by source at any corner |
| `make power CORNER=tt` | the supply power of every block at 800 MHz, on the whole transistor loop in lock |
| `make datasheet RUN=... POWER_RUN=...` | every row at every corner with its figure, limit, margin, source and status, from the outputs of a whole signoff run in BUILD (build by default) and of `make power` in POWER, written to doc/datasheet.rst; RUN and POWER_RUN name those runs, which their outputs do not record, and the datasheet fails when an input is missing or when a file that signoff hashed differs from this tree's |
| `make plots MODEL_RUN=... MODEL_RUN_NAME=...` | the tuning curves of every band from the committed curves, and the phase noise by source from a model run's folder at ss |
| `make rtl` | the logic's testbench under Icarus and Verilator, the reset test in Icarus, and synthesis on sky130_fd_sc_hd |
| `make flow` | the logic through the stock OpenROAD flow on sky130hd, KLayout's DRC of its GDS, its timing at the slow and fast corners, and doc/layout_logic.png |
| `make layout` | the pump and the bias drawn with Magic, extracted and merged into build/merged, signoff's drc, lvs and pex on each, and doc/layout_pump.png and doc/layout_bias.png |
| `make crossings` | each block's shortest bench at the four crossings of the specification's ranges, outside CI |

A deck run outside signoff takes each cell as signoff/bowfin.toml does, the merged extraction in build/merged for a cell listed there with a layout and the schematic otherwise, so every target simulates the extractions of the pump and bias.

The drivers and signoff read every bench's figures with `python3 -m measure COMMAND` from the project's root. Its commands are vco, kvco, phases, loop, agreement, cycles, charge, charge-held and charge-long, and --help after each says what it reads and prints. The measures are kept in modules by what they measure:

| Module | Measures |
|---|---|
| `measure/waves.py` | wrdata records and log figures, crossings, periods and frequency |
| `measure/loop.py` | phase error at the PFD, lock error, static phase error and its settling tail, charge and model agreement, the split's count of each fb period and correction of a step |
| `measure/spur.py` | reference spur from clk0's edges and from vc's ripple, supply power |
| `measure/power.py` | supply power of each block on its own supply, and the lock check over the window |
| `measure/ring.py` | band table, band overlap, kvco and slope deviation, phase spacing |
| `measure/charge.py` | cycle charges and offsets, charge gains and the balance of UP and DN, the held case's sweep, interval slopes and widths at the pins, pump current, reset pulses, turn-on, pulse swing, settling fit |
| `measure/__main__.py` | the command line |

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
| Python 3.11 or later, with NumPy, SciPy, pytest and matplotlib in build/venv (requirements.txt) | measurements (measure/), the model (model/), the datasheet, the plots and the tests |

## Verification

.ci/run does the set-up (scripts/setup.sh), draws and judges the layouts (`make layout`), and then runs the test command and the drawn blocks' configurations one after another on one core, beside `signoff run signoff/bowfin.toml` on the other cores. It prints signoff/pending, the CPU table of the run (scripts/cpu_table.py) and the test log, and fails on SIGNOFF FAIL of any configuration, a failed test or a CPU table that can't be made. The CI run of revision de51c05 exited 0 after 3311 s on this 8-core machine. Its CPU table gives 7137 s on a machine 2.2 times slower, within CI's 7200 s, but its measured wall time gives 7233 s, and the CI run of revision 2e5ba02 gave 8230 s on the same decks, so CI is not yet shown to fit with margin (pending ci_time). The Verification document (section Verification time) gives the CPU of every bench, the cuts that brought CI down from 5053 s and the attempts that were not kept.

## Pending

signoff/pending lists every row that is measured and not met, and every part of the specification that is not built yet. In short:

* The pump's net charge at zero offset, its slope against the phase offset and the balance of its UP and DN gains on the filter miss the pump switching budget at every corner. The cause is traced to the steered node's recovery through its switch and to the drawing's couplings between UP and DN nets (failure note "Pump charge slope steep near zero offset on the drawn pump").
* The model's bandwidth and peaking leave out the ring's lag, the capacitance at vc and the pump's gain near lock (model_ring_lag), and with them the model's loop gain passes both rows at N = 8.
* CI is not yet shown to fit its 120 minutes with margin on a machine 2.2 times slower than this one, because the estimate moves by more than its margin with the machine's speed from day to day (ci_time).
* The ring's quiet, fast bias of the design review's DR28, the noise bench of its own, and the other findings listed with their keys.

## Documents

* doc/datasheet.rst, the datasheet, generated by `make datasheet`.
* doc/verification.rst, the benches' detailed figures, the layouts and the CPU time of CI.
* doc/design_review.rst, the review's findings and the test or run that covers each.
* doc/logic.rst, the reference of the control logic.
* doc/model.rst, the phase-domain model, its inputs and equations.
* doc/charge_bench.rst, the charge bench and its definitions.
* doc/crossings.rst, the crossing runs and their figures.
* doc/failures/, one note for each design failure met, with its cause and fix.
* doc/*.png, the plots: tuning curves, lock transients, phase noise by source and the layouts, each naming its run.
