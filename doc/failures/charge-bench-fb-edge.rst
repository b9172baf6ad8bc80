Charge bench fb sharper than the loop's
=======================================

With the ring's bank plates held, the loop settled at every corner, and at tt and ff its static phase error times Icp agreed with the charge bench's final charge within 6%. At ss it did not. The loop run of revision aba6fc3 (`tclsh scripts/loop.tcl --corner ss`, extracted pump and bias) settled at 18.48 ps, 1.131 fC at its 61.2 uA, while the long case of the charge run of the same revision left 0.653 fC, which is 10.7 ps. charge_agreement read 73.2% against 20%.

The charge bench drove fb, like ref, from a PWL source with a 50 ps ramp through 50 ohm. In the loop, fb comes from the divider's output stage into 15 fF of wire. Its 10 to 90% rise in the ss loop record was 56.6 ps against ref's 37.9 ps, and the mean offset of fb from ref over the last 20 cycles moved from -23.6 ps read at 20% of vdd to -13.8 ps read at 80%. The PFD's input delay follows the edge's shape, so the bench set a different zero of phase than the loop does.

A hand-edited copy of the ss long case drove fb through the divider's four output devices and 15 fF, with its source moved 107.67 ps earlier so that fb still crossed half supply with ref at the PFD's pins. Its final charge was 1.128 fC at 63.3 uA, within 0.3% of the loop's 1.131 fC.

Fix
---

The divider's output stage is now its own subcircuit, bowfin_fb_driver, which the divider instantiates unchanged. The charge bench drives fb through it and through 15 fF, as bowfin_pll does, and a three-cycle run at zero offset measures the stage's delay at each corner and bench folder. The PWL source of fb then leads by that delay, so the offsets of the short and long cases still hold at the PFD's pins. The bench prints the delay as fb_delay_ps.

The loop's fb still rises about 19 ps slower than ref at ss, which the divider's comment asks it not to. That asymmetry is now part of the static phase error that both benches read, not a difference between them.

In the charge runs of revision b16257a the stage delays fb by 83.3, 107.7 and 66.0 ps at tt, ss and ff, and the long case leaves -0.698, +1.128 and +0.537 fC. The loop runs of revision 1f028ad settle at 13.47, 18.48 and 6.74 ps, and charge_agreement reads 15.0, 3.72 and 1.57%, met at every corner.
