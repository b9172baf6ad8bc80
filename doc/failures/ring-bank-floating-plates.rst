Ring frequency creeping after start
===================================

The closed loop at tt settled its phase error with a slow tail (time constant about 0.6 us) while vc fell by 10 mV over 2 us, although the charge bench's long case showed the pump settled within a few nanoseconds. A ring that speeds up after it starts explains both, so the ring was run alone at a held vc.

A transient of bowfin_clockgen with bowfin_bias at tt, band 2 and vc = 0.87 V held by a source, started by the usual 200 uA kick, gave these frequencies of clk0 (each the mean over 40 ns). The deck was run by hand outside the benches, with ngspice 45 and a 25 ps step, and is not kept.

.. list-table::
   :header-rows: 1

   * - Time (us)
     - 0.05
     - 0.2
     - 0.6
     - 1.0
     - 2.0
     - 2.95
   * - Frequency (MHz)
     - 797.04
     - 798.33
     - 799.22
     - 799.60
     - 800.10
     - 800.37

ibias held within 0.1 mV over the run, so the creep is inside the ring. Each unit of the band bank is a MIM capacitor whose bottom plate reaches ground through an nmos switch. With the switch off, the bottom plate floats and follows the ring's swing through the capacitor. Below ground it turns the off switch on backwards and forward-biases its drain junction, so the plate's mean voltage is pumped up slowly, and the load that the bank puts on the ring changes with it. The approach is close to logarithmic, so it has no single time constant.

Attempts
--------

Every attempt below was run with the ring changed and everything else as drawn. The creep was judged with the deck above, and the range with a short copy of the vco bench (bands 0, 1, 2, 14 and 15 at vc = 0.3, 0.9 and 1.5 V). The tightest rows are range_high and band_overlap at ss, where the ring had 834.9 MHz in band 0 at 1.5 V and 15.7% of overlap between bands 0 and 1.

#. A pmos pull-up of 0.42/8 from each bottom plate to vdd, on when its band bit is low. The creep was gone (502.11 MHz from 0.1 to 1.17 us, within 2 ppm), but band 2 fell from about 800 to 502 MHz, because the channel of the on pmos (about 28 fF of gate) loads the bottom plate, which then swung only 0.96 V against the ring node's 1.81 V. The attempt was reverted.
#. A res_xhigh_po of 300 kohm (0.35 by 40.8 um) from every unit's bottom plate to the complement of its band bit. The resistor's own capacitance (0.67 fF at the plate end) loads the off units, and band 0 at ss fell to 788 MHz, below range_high. Held near 1 V instead of vdd, band 0 fell to 778 MHz.
#. The same with 150 kohm per unit, held near 1 V. The creep was gone (796.27 MHz from 0.1 to 3 us at tt, within 15 ppm, the plates between 0.16 and 1.77 V), and band 0 at ss reached 828.9 MHz, but bands 0 and 1 at ss overlapped by only 10.2%. Held at vdd, the creep was gone too (803.43 MHz within 5 ppm), but the plates swung from 0.99 to 2.61 V, beyond the 1.8 V rating of the switch's drain, and the overlap at ss was 7.8%.
#. The 120 resistors of one per unit made the transient 2.7 times slower (56 s against 21 s of analysis for 200 ns of the creep deck), since the kit's res_xhigh_po is a voltage-dependent expression. That cost would reach every ring and loop run.
#. One resistor per bit and cell of 200 or 300 kohm divided by the bit's units, held near 1 V. Band 0 at ss reached 868 and 858 MHz, but bands 0 and 1 overlapped by 7.4 and 12.1%, since band 0 has two more off units than band 1 and gains more as they get lighter. A switch of 0.5 um instead of 1 um gave both rows more margin at ss, but with 200 kohm per unit it raised band 0 at ff and 1.5 V by 3.5%, which the logic's fastest count is timed against, and was not kept.
#. One resistor per bit and cell, as in the fix below, with the level inverters at minimum size and 2 uA through the follower. When band 3 was turned off, its plates had reached only 0.79 V of their 0.97 V after 200 ns, because the inverter's pmos had 0.95 V of gate drive and its body at vdd. Its pmos was widened to 8 um in a well at the level source and the follower's current was raised to 20 uA.

Fix
---

The units of one bit in a cell share a bottom plate, which is held through a res_xhigh_po of 500 kohm divided by the bit's units (500, 250, 125 and 62 kohm, 0.35 um wide). Every bit then has the same time constant of about 7 ns, over five periods at 800 MHz, and its resistor puts about 1.1 fF or less at the plate. The resistor's far end is the bit's level, driven by one of four inverters in bowfin_ring that are shared by the eight cells. Its pmos source is an nmos follower from vdd, so an off bit's level sits at vdd less a threshold (0.89, 0.94 and 0.99 V at ss, tt and ff), and the plate's swing of about 1.7 V stays within the rails to about 20 mV. An on bit's level is at vss, like its plate, so its resistor carries no current. The follower's 20 uA is the only static current added. The ring's ports are unchanged.

Runs
----

All runs are of the schematic. The deck above, run again with run_deck.tcl at tt (band 2, vc = 0.87 V held, 25 ps steps, each figure the mean frequency of clk0 over the 40 ns before the time), gave the figures below. The run before the fix repeats the one above.

.. list-table::
   :header-rows: 1

   * - Time (us)
     - 0.1
     - 0.3
     - 0.6
     - 1.0
     - 2.0
     - 3.0
   * - Before (MHz)
     - 797.49
     - 798.60
     - 799.18
     - 799.56
     - 800.08
     - 800.36
   * - After (MHz)
     - 805.32
     - 805.32
     - 805.32
     - 805.32
     - 805.32
     - 805.32

After the fix the frequency stays within 4 ppm from 0.1 to 3 us. The off plates of band 3 swing from 0.13 to 1.80 V about 0.94 V. In band 2 at vc = 0.87 V the same run gives 0.13 to 1.91 V at ff and 0.11 to 1.70 V at ss, and band 14 at ss and vc = 0.3 V swings band 0's plate from 0.14 to 1.64 V. With band 3 turned off at tt and vc = 0.87 V, the ring came within 0.02% of its final 1016.5 MHz after 45 ns. The creep deck's transient takes 1.44 times as long as before (30.4 s against 21.1 s of analysis for 200 ns).

The vco bench (signoff sim, vco):

.. list-table::
   :header-rows: 1

   * - Corner
     - f_low_mhz before
     - f_low_mhz after
     - f_high_mhz before
     - f_high_mhz after
     - overlap_pct before
     - overlap_pct after
   * - tt
     - 309.3
     - 309.4
     - 1105.1
     - 1118.6
     - 34.8
     - 36.8
   * - ss
     - 217.0
     - 216.9
     - 834.9
     - 844.0
     - 15.7
     - 18.1
   * - ff
     - 458.5
     - 458.5
     - 1514.5
     - 1533.5
     - 49.5
     - 50.4

At tt band 2 runs at 795.6 MHz at vc = 0.8 V and 812.6 MHz at 0.9 V, against 801.7 MHz at 0.9 V before.

The phases bench (signoff sim, phases) met phase_spacing at every corner, and phase_spacing_mc over its 20 samples.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band, vc (V)
     - spacing_err_ps before
     - spacing_err_ps after
     - Worst of 20 samples after
   * - tt
     - 2, 0.818
     - 1.26
     - 1.34
     - 5.75
   * - ss
     - 0, 1.007
     - 1.97
     - 2.31
     - 8.82
   * - ff
     - 7, 1.020
     - 0.50
     - 0.47
     - 4.51

The worst sample before the fix was 5.39 ps at tt. No sample run before the fix was recorded at ss or ff.

The ring start-up tests (tests/test_startup_ring.py) passed at tt. The third full-swing cycle came at 5.3 and 15.4 ns from the latched pattern, 32.0 and 42.3 ns after the 10 ns ramp, and 17.9 and 17.9 ns after the 10 us ramp, in bands 0 and 15. The 10 us ramp in band 0 counted 14 full-swing cycles in its 100 ns, against 49 with the floating plates. Neither count is the ring's, because that deck's step after the ramp is left to the truncation error. It took 237 samples in the 100 ns before the fix and 66 after, against a period of about 1.1 ns, while ph0 still swung from -0.09 to 1.96 V.

The loop and model benches were not run again with the fix, so the generated ring curves and the loop's figures still describe the floating plates.
