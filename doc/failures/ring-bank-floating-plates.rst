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

The fix is not made yet. One attempt was run with the same deck: a pmos pull-up of 0.42/8 from each bottom plate to vdd, turned on when its band bit is low. The creep was gone (502.11 MHz from 0.1 to 1.17 us, within 2 ppm), but band 2 fell from about 800 to 502 MHz, because the channel of the on pmos (about 28 fF of gate) loads the bottom plate, which then swung only 0.96 V against the ring node's 1.81 V. The attempt was reverted. The off bottom plate needs a pull of a few hundred kilohms with a femtofarad or so of its own capacitance, to a level that keeps the plate's swing inside the rails, since a plate held at vdd swings about 0.8 V above it. The ring's range, overlap, phase spacing and start-up must then be run again at every corner. Until then the loop's static phase error is judged on a record whose tail may be refused.
