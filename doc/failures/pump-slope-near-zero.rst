Pump charge slope steep near zero offset on the drawn pump
==========================================================

With vc held at the pump's pin (the charge bench's held case), the charge that the
PFD and the drawn pump deliver per cycle rises faster than Icp between -100 and
+100 ps of offset. Development runs of the held case at ss, trim 35 and 0.9 V
alone (36 cycles, the long offsets after the sweep), each on the merged extraction
unless named otherwise:

.. list-table::
   :header-rows: 1

   * - Pump netlist in the run
     - Interval slopes from -100 to +100 ps (uA)
     - slope_err_pct
     - width_err_ps
   * - merged extraction
     - 46.1 to 75.6
     - 53.6
     - 10.1
   * - merged extraction, the 49 capacitances between an UP net and a DN net moved to vss on both sides
     - 37.8 to 67.9
     - 38.0
     - 3.9
   * - merged extraction, all 328 capacitances between two nets other than vdd and vss moved to vss on both sides
     - 52.2 to 60.7
     - 23.4
     - 3.8
   * - schematic
     - 48.8 to 55.8
     - 13.3
     - 3.7
   * - schematic with 54 fF on upx and 28 fF on dnx
     - 
     - 15.3
     - 3.7
   * - schematic with 17 fF on each switch gate net
     - 
     - 19.0
     - 3.8
   * - schematic with 30 fF on each pin
     - 
     - 13.1
     - 3.8

Icp is 49.2 uA and the DC current of each path 49.6 uA. The capacitances in the
second, third and last three rows are scratch edits of the netlists for these runs,
not design changes.

Cause
-----

Three things add, and the drawing carries most of them.

* The steered node dips when its switch turns on and recovers through the
  transmission gate, which at mid-rail and ss is weak (about 2 kohm). In a 1 ns
  DN pulse dnx fell from 0.803 to 0.770 V within 140 ps and came back with about
  200 ps, and the switch current rose to 64 uA at 180 ps (UP to 58 uA) and
  decayed to 49.7 uA with about 250 ps. A pulse near lock (230 to 340 ps) ends
  inside that tail, so its charge grows faster than Icp with its width. On the
  schematic this alone gives the slope of about 54 uA.
* The drawing couples the UP and DN nets: dn to up_b 12.0 fF, dn_gn to up_gnb
  4.3 fF, dn_gnb to up 4.0 fF, beside dn to dn_b 12.4 fF. Edges that come
  together then move each other, and the PFD's width difference at the pins
  follows the offset 10 ps off over the sweep, 3.9 ps once those capacitances
  are moved to vss.
* The drawing's other couplings between signal nets (within a path, such as dn
  to dn_b and dn_gn to dn_gnb, and from the gate nets to the steered nodes and
  vc) make the rest of the S shape: with every capacitance between two signal
  nets moved to vss the slopes lie between 52.2 and 60.7 uA with no S, a steady
  excess of about 17% from the steered node's tail above. The lumped wiring of
  the steered nodes, the gate nets and the pins each moved the schematic's slope
  by at most 6 points, so the loads do not make the S; they raise the steady
  excess from about 10% on the schematic to about 17%, and the coupling makes the
  S.

The PFD also leaves up 10.8 ps wider than dn at zero offset on the drawn pump's
load (8.5 ps on the schematic), a static offset rather than a slope.

Attempts, not kept
------------------

Both on the schematic pump in the same held case:

* UP and DN alike (DN's p switches 16 um like UP's) and each half-size dummy on
  vc driven from its switch's own gate-driver output: slope_err_pct 16.3
  against 13.3.
* Both switches of each side twice as wide (p 32 um, n 8 um), dummies and gate
  drivers doubled with them: 36.2, since the gate feedthrough grows with the
  switch while the steered node's capacitance is mostly the cascode's.

Fix
---

Not found yet. The drawing must keep the switch gate nets and the pins apart from
each other and from the steered nodes (or shield them with vss), above all the UP
nets from the DN nets, and the steered node's dip must be removed at its source or
recover within the shortest pulse. charge_slope stays open with the held case's
figures.

Three steps of a redraw are recorded in the failure notes "Pump paths coupled
through the drawing", "PFD widths grew faster than the offset" and "Pump
mismatch rose at the top trim". Together the redrawn layout and the new PFD
brought the held slope error on the extraction to 31.2, 26.8 and 59.3% at tt,
ss and ff, with every coupling between the paths within its budget, but took
DN's turn-on at ss and 1.5 V to 180.4 ps, so none of them is committed yet.
