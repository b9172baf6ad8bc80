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
so the gate drive is not the whole cause. Neither size is in the design. The
next step is a charge bench run that separates the gate drive from the
recovery of the up current source through upx and the driven n-well.

Until the pump switches in time, the loop, charge and model benches of the
specification's configuration simulate the schematics of the pump and the
bias, and the drawn blocks are judged in their own configurations.
