PFD reset loop too deep for a delay of its own
==============================================

Once the reset is sensed at the pump's pins, the output drivers and their 40 to
57 fF of load sit inside the reset loop, and every gate in that loop adds to the
pulse. In SKY130 a fan-out-of-four inverter (wn = 1, wp = 2) takes 68, 92 and
52 ps at tt, ss and ff, so a loop of five gates left no room for a resistor.

Each attempt below drove the extracted pump at vc = 0.9 V, trim 24, with ref and
fb aligned, in a development deck of the charge bench's circuit. The pulse is
the time with up and dn both above vdd/2 at the pins, at tt.

.. list-table::
   :header-rows: 1

   * - Reset path after the pin sense
     - Delay resistor
     - Pulse at tt
   * - inverter on the delayed node, a nor in place of the driver's first inverter, then the driver
     - two 5 kohm units
     - 412.8 ps
   * - the same, with wider gates
     - one 5 kohm unit
     - 332.5 ps
   * - a nand of the delayed node and the flop, then the pass gate and inverter split and the output inverters
     - 2.5 kohm
     - 296.2 ps
   * - separate delayed nodes for up and up_b, each into one gate before the output inverters
     - 2.5 kohm
     - 249.0 ps
   * - the same, resistor shortened to l = 1 um
     - about 0.6 kohm
     - 180.8 ps

The last row is the gate delay of that loop alone, which already exceeds what
the resistor may add at ss. With the merge gates and output inverters widened
the gates alone gave 145.4, 189.4 and 103.9 ps at tt, ss and ff.

The loop now holds three gates: the pin sense, one gate that joins the flop's
state with the delayed node, and the output inverter. up and dn set one
delayed node and up_b and dn_b set the other, each through its own
res_high_po of l = 5 um, so the reset reaches up and up_b through paths of
equal depth. The pulse is 189.7, 236.0 and 139.9 ps at tt, ss and ff, of which
the resistors give 42.6, 46.1 and 36.4 ps, as told in PFD reset pulse follows
its gates more than R.
