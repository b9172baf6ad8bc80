# bowfin-pll

bowfin-pll is an eight-phase clock generator for the receiver of a four-lane serial link on SKY130 at 1.8 V. It is an integer-N charge-pump PLL that multiplies a 100 MHz reference by N = 5 to 8, so its output runs from 500 to 800 MHz. A four-stage pseudo-differential ring gives eight phases 45 degrees apart, and eight inverter buffers carry them to the lanes' samplers. The charge pump uses bulk-driven cascode current mirrors with adaptive gate bias, held at the edge of saturation, so the UP and DN currents stay matched over the whole control range and the static phase error and reference spur stay low.

Every block is a hand-written SPICE subcircuit on the sky130A kit, simulated in ngspice 45.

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
             control inputs: enable, force, vsel, band, trim, nsel, rst_b (from the logic, not built yet)
```

| Block | File | Function |
|---|---|---|
| bowfin_pfd | spice/bowfin_pfd.spice | Tristate PFD of dynamic flip-flops, reset pulse of about 150 ps at tt, enable low holds UP and DN off |
| bowfin_pump | spice/bowfin_pump.spice | Bulk-driven cascode pump with adaptive gate bias, NMOS in deep n-well, current steered to vc or a dummy node held at vc, 6-bit trim, Icp = iref (16 + trim) / 16 |
| bowfin_filter | spice/bowfin_filter.spice | res_high_po R of 20 kohm in series with 24 pF, 0.6 pF shunt, both cap_mim_m3_1, transmission gate from vset |
| bowfin_bias | spice/bowfin_bias.spice | Beta multiplier with start-up and an amplifier that forces a share of vdd across res_high_po, iref and ibias proportional to vdd / R, vset ladder |
| bowfin_ring | spice/bowfin_ring.spice | Four pseudo-differential starved stages with cross-coupling, degenerated tuning, 4-bit switched MIM bank |
| bowfin_buffer | spice/bowfin_buffer.spice | Inverter chain into 60 fF, and the tap inverter that loads every ring node equally |
| bowfin_divider | spice/bowfin_divider.spice | TSPC counter, N = 5 + nsel |
| bowfin_clockgen | spice/bowfin_clockgen.spice | Ring, taps, buffers, divider, lane loads and wire loads |
| bowfin_pll | spice/bowfin_pll.spice | The whole loop with its wire loads |

## Results

Every figure below is from the schematic, with junction areas and estimated wire loads; no block is drawn yet, and the phase-domain model is not built. The runs were made with `signoff sim` on the circuits of this revision:

* pump run: `signoff sim signoff/bowfin.toml pump -j 3` (tt, ss, ff and 30 mismatch samples at tt);
* vco runs: `signoff sim signoff/bowfin.toml vco --corner C`, one for each corner;
* phases run: `signoff sim signoff/bowfin.toml phases -j 4` (tt, ss, ff and 20 mismatch samples at tt);
* loop run: `signoff sim signoff/bowfin.toml loop -j 3`, the whole transistor loop at N = 8.

| Row | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|
| range_low, f_low_mhz | at most 500 MHz | 309.3 | 217.0 | 458.5 | vco runs | met |
| range_high, f_high_mhz | at least 800 MHz | 1105.1 | 834.9 | 1514.5 | vco runs | met |
| band_overlap, overlap_pct | at least 10% | 34.8 | 15.7 | 49.5 | vco runs | met |
| pump_mismatch, mismatch_pct | at most 2% | 0.35 | 0.66 | 0.40 | pump run | met |
| pump_mismatch_mc, mismatch_pct | at most 2% | 0.92 worst of 30 | | | pump run | met |
| pump_junction, junction_ua | at most 1 uA | 0.00007 | 0.59 | 0.00001 | pump run | met |
| phase_spacing, spacing_err_ps | at most 10 ps | 1.26 | 1.97 | 0.50 | phases run | met |
| phase_spacing_mc, spacing_err_ps | at most 10 ps | 5.39 worst of 20 | | | phases run | met |
| lock_typical, lock_error_ps | at most 50 ps | 27.0 | | | loop run | met |
| lock_corners, lock_error_ps | at most 50 ps | 27.0 | 123.1 | 32.0 | loop run | pending (ss) |
| static_phase_error, spe_ps | at most 30 ps | 26.4 | refused, unsettled (117) | refused, unsettled (30.2) | loop run | pending (ss, ff) |
| reference_spur, spur_dbc | at most -35 dBc | -79.5 | -81.1 | -66.9 | loop run | met |
| power, power_mw | at most 10 mW | 7.19 | | | loop run | met |
| model_agreement, bandwidth, peaking, jitter | | | | | | pending, model not built |
| logic and flow rows | | | | | | pending, not built |

Other figures of the same runs:

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| pump current at trim 24, icp_ua | 48.9 | 39.1 | 60.9 | pump run |
| leakage into vc with UP and DN off, leak_na | 0.0014 | 0.157 | 0.0020 | pump run |
| lock band and starting vc (V) | 2, 0.891 | 0, 1.089 | 7, 1.082 | loop run |
| local Kvco at lock (MHz/V) | 170.4 | 112.6 | 167.6 | loop run |
| free-running offset before closing (ppm) | 914 | 1365 | 425 | loop run |
| spur from vc ripple, spur_vc_dbc (diagnostic) | -68.9 | -64.0 | -70.7 | loop run |
| ngspice CPU time of the transistor loop (s), time points | 854, 123,040 | 771, 110,460 | 986, 154,640 | loop run |

spur_dbc is the 100 MHz component of the phase of clk0's rising edges over the last 20 reference cycles, so it includes spurs that reach the ring through ibias or divider kickback; the figure from vc's ripple is printed beside it as a diagnostic. At ss and ff the measurement refuses the static phase error, because the means of the first and last ten cycles of its window differ by more than 1 ps, and the loop bench then prints spe_unsettled_ps and spe_drift_ps in its place. The ring and its taps draw 4.4 mW at 802 MHz at tt (a development run of the clock generator in band 2 at vc = 0.9 V), over the 3 mW share of the power budget, although the loop's power row is met.

## Commands

The test command runs the measurement tests, the loop driver's tests and the start-up benches of the ring and the bias:

    make test

Sign-off of every bench at the typical, slow and fast corners, with the mismatch runs:

    signoff run signoff/bowfin.toml

`make loop CORNER=tt` runs the whole transistor loop in ngspice outside signoff and prints its figures. Only the last line `SIGNOFF PASS` of signoff counts as signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| sky130A in $PDK_ROOT | device models (libs.tech/combined) |
| signoff | the project's sign-off (`signoff help`) |
| Tcl 8.6 with tcllib | drivers (scripts/loop.tcl, scripts/run_deck.tcl) |
| Python 3.11 with NumPy, pytest | measurements (scripts/measure.py) and tests |

.ci/run installs the Debian and PyPI packages, runs `make test`, runs `signoff run signoff/bowfin.toml` and prints signoff/pending. It fails on SIGNOFF FAIL.

## Pending

signoff/pending lists every row that is measured and not met, and every part of the specification that is not built yet. In short:

* lock_corners misses at ss (123 ps against 50 ps), and static_phase_error is refused as unsettled at ss and ff after 2.2 us of closed loop. The suspected cause at ss, not yet confirmed by a run, is the pump's UP turn-on near the top of the control range.
* The phase-domain model (`make model`) is not built, so bandwidth_low, bandwidth_high, peaking, jitter and model_agreement have no bench.
* The control logic (`make rtl`), its self-checking bench, its reset test and its OpenROAD flow are not built. doc/logic.rst holds the rules found for it in review.
* The layout of the pump and its bias (`make layout`), the datasheet and plots (`make datasheet`), the crossing runs and the four faults are not built.

## Documents

* doc/design_review.rst, the review findings and the test or run that covers each.
* doc/logic.rst, the rules for the control logic, which is not built yet.
* doc/failures/, one note for each design failure met, with its cause and fix.
