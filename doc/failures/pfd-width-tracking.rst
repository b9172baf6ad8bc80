PFD widths grew faster than the offset
======================================

The difference of the up and dn widths at the pump's pins should follow the
fb offset one for one. In the charge bench's held case at ss, trim 57 and
0.9 V it grew 4.2% faster than the offset on the schematic pump (width_gain
1.0415, width_err_ps 3.71) and 6.5% faster on the first drawing (1.065,
10.09 ps), and up was 8.5 and 10.8 ps wider than dn at zero offset. The PFD
alone then gives about 4% of the held slope error.

Cause
-----

With the PFD's internal nodes saved in the same held case on the schematic
pump, the rising edges moved by 1.3 ps over the offsets, while the falling
skew went from 3.3 ps with up late to 9.2 ps with dn late. The late side was
reset about 3 ps sooner than the early side, and all of the change lay
between d and the merge nand's output a. The resistor fed d into about 45 fF
of merge gates, so d ramped slowly, the nand's pfet and stacked nfets fought
during the ramp, and the levels that q and a had not yet reached after a late
set edge moved the reset crossing.

Attempts
--------

Development runs of the held case at ss, trim 57 and 0.9 V on the schematic
pump, giving width_gain, width_err_ps, the up less dn width at zero offset
and the reset pulse, unless a row says otherwise:

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - flop set stack 4 um in place of 2 um
     - 1.0418, 3.83, 7.36, 206.8 ps, no effect
   * - q inverter twice as wide
     - 1.0372, 3.36, 13.38, 205.5 ps, and q ran about 57 ps ahead of q_b
   * - merge nand's nfets twice as wide
     - 1.0289, 2.61, 10.10, 251.1 ps, since d's load lengthened the delay
   * - one resistor a pin (l = 12) ahead of the sense gates, which drive d and e directly
     - 1.0171, 1.47, 7.19, 207.8 ps
   * - the same with up_b and dn_b resistors of l = 7 and each sense gate in two halves of opposite input order
     - 1.0167, 1.49, 7.87, 212.0 ps
   * - and the q inverter and the merge nand's pfet twice as wide
     - 1.0109, 1.07, 11.56, 208.4 ps
   * - and up's output pfet 12 um, dn's output nfet 4.8 um
     - 1.0100, 1.06, 1.00, 213.4 ps, with the reset complements 14 to 15 ps apart at ff
   * - up_b and dn_b resistors of l = 5
     - 1.0104, 1.08, 1.00, 213.2 ps, reset complements within 6 ps at every corner

The last design gives 1.0091 and 1.0082 at tt and ff, width_err_ps of 1.0 to
1.3 ps at every corner, a reset pulse of 121 to 214 ps, and the resistors
still give 36, 45 and 29 ps of it at tt, ss and ff, in the ratio 1.00, 1.26
and 0.79 that 1 / Icp follows. On the first drawing its width error stayed at
7.8 to 9.8 ps, because of the pins' coupling to each other. On the redrawn
pump of the failure note "Pump paths coupled through the drawing" it fell to
0.97 to 1.28 ps, with width_gain 1.0104, 1.0082 and 1.0080 at ss, tt and ff.

It also moved the held slope at ff the wrong way, 18.1 to 35.3% at 0.9 V on
the schematic pump. The widths there stay within about 1 ps of a constant
less the offset, but the charge less Icp times the offset steps from about
-0.4 fC at negative offsets to +0.2 to +0.57 fC at positive ones, so the pump
answers something else in the new edges. The up less dn width at zero offset
is +1.0, -2.7 and -7.2 ps at ss, tt and ff on the schematic pump. Not traced.

Fix
---

Not kept yet. The PFD is committed as before, because the redrawn pump it was
tuned on is not kept, and the slope at ff is not traced.
