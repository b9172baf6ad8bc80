Extracted pump switches later than the reset pulse
==================================================

With the merged extractions of the drawn pump and bias in every bench of the
loop (signoff run of revision 7357a07, whose ring had the held bank plates),
the pump no longer turned on within the PFD's reset pulse.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - reset_pulse_ps, charge bench
     - not read
     - 134.1
     - 51.6
   * - turn_on_ps, charge bench
     - not read
     - 1180.6
     - 1119.4
   * - reset_margin_ps, charge bench
     - not read
     - -1091.7
     - -1117.1
   * - charge gain near lock of the loop's long case (uA)
     - 0.42
     - 53.2
     - 0.61

On the schematic (charge run of revision 122fa81) the reset pulse was 151.7, 200.8 and 117.3 ps and the
turn-on 133.7, 153.5 and 95.3 ps. At tt the charge bench stopped, because the
up switch's current rose to 40.3 uA in about 150 ps and stayed there, under
90% of the 45.1 uA that the charge over the 1 ns pulse gives for that path.
In other pulses at ss the switch current rose over the whole nanosecond. At
tt and ff a 20 ps offset moved almost no charge, so the pump had a dead zone
at the lock point.

In the same run the transistor loop settled to a static phase error of
46.5 ps at ss, against 30 ps, and was refused as unsettled at tt (19.7 ps,
its first and last ten cycles 1.58 ps apart). Its ngspice CPU time was 1634,
1930 and 1282 s at tt, ss and ff.

Two causes are known from the extraction. The PFD inputs of the drawn pump
carry 27.5 to 33.9 fF, about twice what the PFD's output inverters were
sized for, so up and dn rise more slowly and the time with both above vdd/2
shrinks. The driven wells carry 3.0 pF (n-well) and 1.08 pF (p-well) of
junction and wiring, which the schematic does not have, and the dummy node
couples 36 fF to vc. Which of these slows the switch current is not
measured yet. Two attempts on the PFD's output inverters (xout and xoutb of
bowfin_pfd_driver) were run in the charge bench's short case at tt and
vc = 1.2 V with trim 22, on the extracted pump of revision 9f99a19.

.. list-table::
   :header-rows: 1

   * - Output inverters
     - reset_pulse_ps
     - turn_on_up_ps
     - turn_on_dn_ps
     - reset_margin_ps
     - charge_fc
   * - wn=2 wp=4 (as designed)
     - not read
     - not read, the current stays under 90%
     -
     -
     -
   * - wn=4 wp=8
     - 125.1
     - 245.7
     - 118.7
     - -136.3
     - -3.05
   * - wn=6 wp=12
     - 118.4
     - 921.1
     - 162.5
     - -823.1
     - -2.91

Doubling the inverters let the up switch's current reach its path's current,
but the up turn-on stays well over 150 ps, and tripling them made it slower,
so the gate drive is not the whole cause. Neither size is in the design.

Cause
-----

Two faults add up, one in the PFD and one in the pump.

The PFD's pulse was its own loop delay, sensed before its output drivers,
and the drawn pump's input load cut it to a runt. In the charge bench on the
extraction at tt (trim 22, development run of revision 01e954b) the lower of
the up and dn peaks at the pump's pins was 57.5% of vdd at 1.5 V, the pulse at
vdd/2 was 78 to 83 ps, and the charge gain near lock of the long case was
1.67 uA against 46 uA, a dead zone.

The slow UP path is the dummy node's standing error. Development runs on the
same extraction drove the pump's pins from 50 ohm sources with 50 ps edges in
place of the PFD, in the bench's 1 ns offset cycles. Before each pulse the
dummy node stood 17 mV from vc at tt and 1.2 V, 28 mV below it at ss and
1.5 V and 47 mV below it at ss and 0.3 V, so at each turn-on the UP source
had to move upx (about 200 fF) by that error from its own current, with its
cascode at the edge of saturation. Against the path's DC current the UP
switch reached 90% in 982 ps at ss and 0.3 V, peaked at 89% at tt and 1.2 V
and at 55% at ss and 1.5 V. With the dummy node tied to vc by an ideal source
in the same runs, the UP current reached 90% of its DC current in 82 ps at tt
and ff and 122 ps at ss and 0.3 V. What remains is the steered node following
vc while vc ramps on C2 through the 1 ns pulse, which takes Cs_up times dvc/dt
from the switch current, and at ss and 1.5 V the ramp of vc above 1.5 V,
which leaves the UP source without headroom.

Fix
---

The PFD gets a reset delay of its own, sensed after output drivers sized for
the drawn pump's input load, and the pump's dummy follower gets loop gain, as
the architecture's "Pump headroom and switching" sets out. The figures of the
redesign are in the charge bench's rows of the README.
