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
| bowfin_filter | spice/bowfin_filter.spice | res_high_po R of 10 kohm in series with 48 pF, 0.6 pF shunt, both cap_mim_m3_1, transmission gate from vset |
| bowfin_bias | spice/bowfin_bias.spice | Beta multiplier with start-up and an amplifier that forces a share of vdd across res_high_po, iref and ibias proportional to vdd / R, vset ladder |
| bowfin_ring | spice/bowfin_ring.spice | Four pseudo-differential starved stages with cross-coupling, degenerated tuning, 4-bit switched MIM bank |
| bowfin_buffer | spice/bowfin_buffer.spice | Inverter chain into 60 fF, and the tap inverter that loads every ring node equally |
| bowfin_divider | spice/bowfin_divider.spice | TSPC counter, N = 5 + nsel, and an fb driver whose edge matches ref's at the PFD |
| bowfin_clockgen | spice/bowfin_clockgen.spice | Ring, taps, buffers, divider, lane loads and wire loads |
| bowfin_pll | spice/bowfin_pll.spice | The whole loop with its wire loads |
| bowfin_ctrl | rtl/bowfin_ctrl.sv | Start-up sequencer, band search, gain calibration, lock and loss-of-lock detection, registers (SystemVerilog, on ref) |

## Results

Every row of the specification and every row of the project's own, at each corner, from the CI run of revision c808c42: one `bash .ci/run` on a fresh clone with an empty HOME and CI=true on this 8-core machine, in which signoff ran each bench at tt (1.8 V, 27 C), ss (1.71 V, 125 C, high R and C) and ff (1.89 V, -40 C, low R and C). Every loop bench simulates the merged extractions of the drawn pump and bias beside the schematics of the PFD, filter, ring, divider and buffers, which carry junction areas and estimated wire loads. The loop bench took the split of the specification at every corner: a settling run with the ring and divider from the behavioural deck fitted at the corner, the ring following vc through its measured lag, for lock error, static phase error and the model's agreement, and ten reference cycles on transistors alone, started in lock, for spur and power. The whole transistor loop is in the next table.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| range_low, lowest band at 0.3 V (MHz) | at most 500 | 309.4 | 217.0 | 458.5 | vco bench, schematic ring, extracted bias | met |
| range_high, highest band at 1.5 V (MHz) | at least 800 | 1118.5 | 844.0 | 1533.8 | vco bench, schematic ring, extracted bias | met |
| band_overlap (%) | at least 10 | 36.7 | 18.1 | 50.3 | vco bench, schematic ring, extracted bias | met |
| supply_band_margin, N = 5 to 8, the band found at 1.71, 1.8 or 1.89 V held at each (%) | at least 0 | -6.51 | -6.86 | -4.40 | supply bench, `make supply` at a revision that did not land, whose supply stage and circuits are those of revision ede26d0 (at ff the same margins from the stage with its supplies side by side), schematic ring, extracted bias | pending |
| pump_mismatch, 0.3 to 1.5 V, before trim (%) | at most 2 | 0.467 | 0.972 | 0.492 | pump bench, extracted pump | met |
| pump_mismatch_mc (%) | at most 2 | 1.065, worst of 30 | | | pump bench, extracted pump | met |
| pump_junction (uA) | at most 1 | 0.00082 | 0.080 | 0.00070 | pump bench, extracted pump | met |
| bias_current (uA) | 14 to 26 | 19.44 | 15.45 | 24.42 | bias bench, extracted bias | met |
| phase_spacing (ps) | at most 10 | 1.34 | 2.31 | 0.47 | phases bench, schematic ring and buffers | met |
| phase_spacing_mc (ps) | at most 10 | 7.76, worst of 20 | | | phases bench, schematic ring and buffers | met |
| lock_typical, lock_corners (ps) | at most 50 | 14.88 | 11.19 | 7.32 | loop bench, split, settling run | met |
| static_phase_error (ps) | at most 30 | 14.63 | 11.19 (split); whole loop not settled, heading to 18.10 | 7.23 | loop bench, split, settling run; at ss also the whole transistor loop of `make loop-whole` at revision c808c42 | met |
| static_phase_error_stretch (ps) | at most 15 (stretch) | 14.63 | 11.19 (split); whole loop not settled, heading to 18.10 | 7.23 | loop bench, split, settling run; at ss also the whole transistor loop of `make loop-whole` at revision c808c42 | printed, met at tt and ff, not met at ss on the whole transistor loop |
| reference_spur and its stretch (dBc) | at most -35 (-40 stretch) | -78.8 | -84.3 | -100.2 | loop bench, split, cycles on transistors | met |
| power, at 800 MHz, buffers included (mW) | at most 10 at tt | 8.03 | | | loop bench, split, cycles on transistors | met |
| model_agreement (%) | at most 20 | 3.99 | 4.25 | 3.95 | model against the settling run, both with the ring's lag | met |
| bandwidth_low, bandwidth_high, N = 5 to 8 (MHz) | 3 to 6 | 3.21 to 5.65 | 3.78 to 4.91 | 3.40 to 5.43 | model bench (model, with the ring's lag, the capacitance at vc and the pump's gain near lock measured at the corner) | met |
| peaking, N = 5 to 8 (dB) | at most 1.5 | 1.00 | 0.81 | 1.18 | model bench (model, with the ring's lag, the capacitance at vc and the pump's gain near lock measured at the corner) | met |
| jitter, 10 kHz to 50 MHz at 800 MHz (ps rms, estimate) | at most 12 at ss | | 10.63 | | model bench (model, jitter transfer of the loop as built) | met |
| logic_bench, logic_cases, logic_reset | 0, at least 6, 0 | 0, 14, 0 | | | rtl bench, Icarus and Verilator | met |
| setup_slack, hold_slack (ns) | at least 0 | 0.354, 0.186 at slow (ss_100C_1v60) | | 1.939, 0.125 at fast (ff_n40C_1v95) | flow bench, routed logic with its extraction | met |
| route_violations, flow_constraints | 0 | 0, 0 | | | flow bench, routed logic | met |
| charge_agreement (%) | at most 20 | 6.75 | 3.76 | 3.31 | loop bench, split, against the charge bench | met |
| split_count, split_correction (%) | 0, at least 10 | 0, 78.7 | 0, 71.6 | 0, 81.2 | loop bench, cycles on transistors | met |
| charge_final (fC) | at most 0.3 | 1.169 | 1.023 | 0.855 | charge bench, long case | pending |
| charge_over_vc (fC) | at most 0.3 | 1.01 | 4.07 | 2.49 | charge bench, short cases | pending |
| charge_slope (%) | at most 10 | 78.6 | 55.5 | 98.2 | charge bench, held case | pending |
| charge_gain_balance (%) | at most 5 | 92.0 | 298.3 | 35.4 | charge bench, short cases | pending |
| charge_settling (fC) | at most 0.05 | 0.0016 | 0.0028 | 0.0026 | charge bench, long case | met |
| charge_startup (fC) | at most 2 | 0.259 | 0.545 | 1.008 | charge bench, long case | met |
| switch_turn_on (ps) | at most 150 | 122.0 | 126.7 | 110.7 | charge bench, held case | met |
| reset_pulse_length, reset_pulse_margin (ps) | at most 250, at least 20 | 191.8, 60.8 | 237.7, 100.5 | 142.2, 24.9 | charge bench, held case | met |
| reset_pulse_swing (%) | at least 90 | 100.6 | 100.3 | 100.1 | charge bench, held case | met |

The pump's rows are judged a second time on the drawn pump alone by signoff/pump.toml, with the same figures, and bias_current by signoff/bias.toml on the drawn bias into a diode like the pump's reference, both in the same run. The charge rows hold the pump switching budget of the architecture (section Pump headroom and switching), and the four that miss are on the pending list with their cause. The model gives its bandwidth and peaking on the loop as built, with the ring's lag, the capacitance at vc and the pump's gain near lock measured at the corner by the model bench at each N's lock point (doc/model.rst, section Loop). The pump's gain near lock lies at 0.98 to 1.71 times Icp over the corners and N, so the calibration's constant centres the spread over every corner and N rather than tt at N = 8 on 4.24 MHz (pending review_bandwidth_budget). The jitter is an estimate from the ring's impulse sensitivity function and the devices' noise, because ngspice's devices are silent in transient, and the reference is an ideal clock with real edges through 50 ohm.

The whole transistor loop, which `make loop-whole CORNER=C` runs at any corner, on the extracted pump and bias with the schematic ring, divider, PFD, filter and buffers. These figures are from `make loop-whole` at tt, ss and ff at revision c808c42, with the filter of 10 kohm and 48 pF and CAL_NUMERATOR at 12200. The windows at tt and ff were accepted as settled. At ss the error was still drifting 3.1 us after closing, and a constant of -18.10 ps plus one exponential fitted to the last microsecond left 6.12 ps to go, so spe_ps was refused there (pending loop_late_drift).

| Figure | tt | ss | ff |
|---|---|---|---|
| band, trim, vc at the start | 2, 39, 0.830 V | 0, 57, 1.033 V | 7, 31, 1.029 V |
| lock_error_ps | 13.9 | 12.4 | 7.39 |
| spe_ps | 13.92 | refused, not settled | 7.32 |
| spur_dbc | -88.9 | -86.8 | -92.0 |
| power_mw | 8.03 | | |
| agreement_pct of the model, with the ring's lag, the capacitance at vc and the gain near lock | 4.53 | 5.13 | 4.04 |
| the ring's lag behind vc, ring_tau_ns | 9.65 | 12.69 | 6.93 |
| capacitance at vc, vc_capacitance_pf (long case, 1 GHz) | 1.010 | 1.101 | 0.934 |
| gain near lock, gain_near_lock_ua (long case) | 85.3 | 94.9 | 114.3 |
| ngspice CPU of the transistor loop (s), time points | 2959, 194,966 | 3485, 260,515 | 2612, 157,079 |

The supply power by block at tt and 800 MHz, from `make power CORNER=tt` at revision c808c42, which runs the whole loop on transistors with the extracted pump and bias and every block on a supply of its own, closed at the lock point (band 2, trim 39, vc 0.830 V) and averaged over its last ten reference cycles:

| Block | PFD | pump | bias | filter | ring | tap inverters | divider | buffers into 60 fF | total |
|---|---|---|---|---|---|---|---|---|---|
| Power (mW) | 0.297 | 0.870 | 0.160 | 0.000 | 3.797 | 0.641 | 0.111 | 2.152 | 8.029 |

The total agrees with the whole loop's 8.028 mW at tt within 0.01%, and the same deck on one supply gave the sum of the blocks' powers within 0.0001% before the loop closed. Against the power budget of the architecture (section Static phase error, spur, jitter, power and phase spacing), the ring and its taps take 4.44 mW against 4.4 mW, the pump, PFD and bias 1.33 mW against 1.5 mW and the divider 0.11 mW against 1 mW, while the buffers take 2.15 mW against 1.3 mW, since that share counts only the 60 fF loads and not the chains' own nodes. The total stays within its 10 mW.

doc/loop_step_tt.png, doc/loop_step_ss.png and doc/loop_step_ff.png draw the whole loop's phase step beside the model's (`make loop-whole` at revision c808c42, drawn by `make step_plot`). doc/tuning_curves.png draws every band's tuning curve at each corner (`make model` at revision aba6fc3), and doc/phase_noise_ss.png the model's phase noise by source at ss (CI run of revision c808c42), both made by `make plots`. The Verification document holds the split's and the charge bench's detailed figures, the layouts' figures and the CPU time of CI.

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
| `make loop CORNER=tt` | signoff's loop bench outside signoff: the band, trim and lock point from short ring runs, the ring's lag there, the pump's long case, the model at that point, then the whole transistor loop, or the split where the loop would pass 30 minutes on a machine 2.2 times slower |
| `make loop-whole CORNER=tt` | the same with the whole transistor loop at any corner; `make step_plot` draws its phase step beside the model's |
| `make model CORNER=ss` | the model bench, its gain part over N = 5 to 8 with the ring's lag, the capacitance at vc and the pump's gain near lock measured at each lock point, and its noise part at N = 8, then every band's tuning curve, written to tests/cases/ring_curves_ss.txt for the logic's testbench |
| `make noise CORNER=tt` | the jitter estimate by source at any corner |
| `make supply CORNER=tt` | the logic's band search at 1.71, 1.8 and 1.89 V for N = 5 to 8, and how far N x 100 MHz lies inside each band found over vc 0.3 to 1.5 V at each of those supplies |
| `make power CORNER=tt` | the supply power of every block at 800 MHz, on the whole transistor loop in lock |
| `make datasheet RUN=... POWER_RUN=...` | every row at every corner with its figure, limit, margin, source and status, from the outputs of a whole signoff run in BUILD (build by default) and of `make power` in POWER, written to doc/datasheet.rst; RUN and POWER_RUN name those runs, which their outputs do not record, and the datasheet fails when an input is missing or when a file that signoff hashed differs from this tree's |
| `make plots MODEL_RUN=... MODEL_RUN_NAME=...` | the tuning curves of every band from the committed curves, and the phase noise by source from a model run's folder at ss |
| `make rtl` | the logic's testbench under Icarus and Verilator, the reset test in Icarus, and synthesis on sky130_fd_sc_hd |
| `make flow` | the logic through the stock OpenROAD flow on sky130hd, KLayout's DRC of its GDS, its timing at the slow and fast corners, and doc/layout_logic.png |
| `make layout` | the pump and the bias drawn with Magic, extracted and merged into build/merged, signoff's drc, lvs and pex on each, and doc/layout_pump.png and doc/layout_bias.png |
| `make crossings` | each block's shortest bench at the four crossings of the specification's ranges, outside CI |

A deck run outside signoff takes each cell as signoff/bowfin.toml does, the merged extraction in build/merged for a cell listed there with a layout and the schematic otherwise, so every target simulates the extractions of the pump and bias.

The drivers and signoff read every bench's figures with `python3 -m measure COMMAND` from the project's root. Its commands are vco, kvco, phases, loop, agreement, cycles, power, charge, charge-held, charge-long, charge-gain and couplings, and --help after each says what it reads and prints. The measures are kept in modules by what they measure:

| Module | Measures |
|---|---|
| `measure/waves.py` | wrdata records and log figures, crossings, periods and frequency |
| `measure/loop.py` | phase error at the PFD, lock error, static phase error and its settling tail, charge and model agreement, the split's count of each fb period and correction of a step |
| `measure/spur.py` | reference spur from clk0's edges and from vc's ripple, supply power |
| `measure/power.py` | supply power of each block on its own supply, and the lock check over the window |
| `measure/ring.py` | band table, band overlap, kvco and slope deviation, phase spacing |
| `measure/charge.py` | cycle charges and offsets, charge gains and the balance of UP and DN, the held case's sweep, interval slopes and widths at the pins, the gain near lock around the zero-charge offset, pump current, reset pulses, turn-on, pulse swing, settling fit |
| `measure/couplings.py` | the pump netlist's couplings between its UP and DN paths, onto each steered node and from vc to the dummy follower, which every pump bench prints |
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

.ci/run does the set-up (scripts/setup.sh), draws and judges the layouts (`make layout`), and then runs the test command and the drawn blocks' configurations one after another on one core, beside `signoff run signoff/bowfin.toml` on the other cores. It prints signoff/pending, the CPU table of the run (scripts/cpu_table.py) and the test log, and fails on SIGNOFF FAIL of any configuration, a failed test or a CPU table that can't be made. The last CI run on this machine, of revision 0a958c7 on a fresh clone with an empty HOME and CI=true with nothing else running, exited 0 after 5964 s: signoff/bowfin.toml SIGNOFF OPEN (34 of 39 rows, the five that fail all on the pending list, and the three faults caught in 577 s), signoff/pump.toml and signoff/bias.toml SIGNOFF PASS, and the test command 796 passed. Its values.csv equals that of the CI run of revision bbfde11 line for line, apart from the vco rows, which that run did not give and which are this README's. Its CPU table gives 9178 s at 2.2 times against 7200 s (pending ci_time). Every bench runs its independent runs side by side, every run beyond the first in flight at the lowest priority, and a deck that two benches make alike runs once for both. The Verification document (section Verification time) gives the CPU of every bench, the cuts that brought CI down from 5053 s and the attempts that were not kept.

## Pending

signoff/pending lists every row that is measured and not met, and every part of the specification that is not built yet. In short:

* The pump's net charge at zero offset, its slope against the phase offset and the balance of its UP and DN gains on the filter miss the pump switching budget at every corner. The cause is traced to the steered node's recovery through its switch and to the drawing's couplings between UP and DN nets (failure note "Pump charge slope steep near zero offset on the drawn pump"). Every pump bench prints those couplings, and the committed drawing misses their budgets. A redraw that meets them, and a PFD whose widths follow the offset, brought the held slope error to 26.8 to 59.3% in development runs, but took DN's turn-on at ss past its 150 ps, so neither is committed yet (review_pump_couplings).
* The pump's gain near lock scatters from 0.98 to 1.71 times Icp over the corners and N, so the bandwidth's spread over N is wider than the architecture's budget, and the calibration's constant cannot centre tt at N = 8 on 4.24 MHz with every bandwidth row met (review_bandwidth_budget).
* The whole transistor loop at ss (`make loop-whole CORNER=ss`) was still drifting 3.1 us after closing, so its static phase error was refused, while the split's settling run settled (loop_late_drift).
* CI is not yet shown to fit its 120 minutes with margin on a machine 2.2 times slower than this one, because the estimate moves by more than its margin with the machine's speed from day to day (ci_time).
* The band that the logic's search finds at one supply does not hold its target when the supply moves to the other end of 1.71 to 1.89 V, because the ring's frequency at a fixed band and vc moves about 6% for a 5% supply step (supply_band_margin).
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
