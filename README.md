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

RESULTS_TABLE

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

PENDING_TEXT

## Documents

* doc/design_review.rst, the review findings and the test or run that covers each.
* doc/logic.rst, the rules for the control logic, which is not built yet.
* doc/failures/, one note for each design failure met, with its cause and fix.
