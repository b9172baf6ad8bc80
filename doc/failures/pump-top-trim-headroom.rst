Pump mismatch rose at the top trim
==================================

The calibration runs the pump at trims 39, 57 and 31 at N = 8 and can set 63,
where Icp is iref x 79 / 16, up to 99 uA. At ss and vc = 1.5 V the UP path has
210 mV for its source, cascode and switch, and their overdrives grow with the
current, so the mismatch over vc 0.3 to 1.5 V rises with the trim. In
development runs of the pump bench's sweep on the schematic (a copy of
benches/pump.sp with the trim pins set), it was 0.97% at trim 24 and 2.94% at
trim 63 at ss, every worst at 1.5 V, against 0.30 to 0.35% at both trims at
tt and ff.

Attempts
--------

All on the schematic at ss and trim 63, unless a row says otherwise:

.. list-table::
   :header-rows: 1

   * - Change
     - Mismatch at trim 63
   * - p cascodes 256/0.5 in place of 256/1
     - 2.23%
   * - p cascodes 192/0.5
     - 2.67%
   * - p cascodes 384/0.5, p gate diodes 450 or 540 um
     - 0.98 or 0.97%
   * - the same with p gate diodes 720 um
     - 1.09 to 1.20%
   * - narrower p gate diodes, 293 um
     - 3.08%
   * - p sources 3000/2, cascodes 384/0.5, p gate diodes 810 um
     - 0.86%
   * - n gate diode 240 um
     - 1.18% at trim 24, an overshoot

The best set makes the p sources 3000/2 (nf = 120) and the p cascodes 384/0.5
(nf = 24), the n cascodes 144/0.5 (nf = 12), the p gate diode and its copy
810/2 (2.2 times the mirror's width per current, against 1.44 times), the n
gate diode 200/2 and its sink 1600/2, and adds four 25 x 25 um hold
capacitors, 10 pF on the dummy node. It gives 0.70% at trim 24 and 0.92% at
trim 63 at ss, 0.30% at tt and 0.34 to 0.35% at ff, junction currents of at
most 0.24 uA, and Icp within 1.5% of iref (16 + trim) / 16.

It costs the switching. The on-resistance times the steered node's
capacitance at ss and 0.9 V (the small-signal admittance of upx and dnx with
both paths on) grew from 102 to 141 ps on UP and from 62 to 106 ps on DN,
since the wider cascodes add to both nodes. The held slope on the schematic
pump improved at 0.3 and 1.5 V at every corner (45.5 to 39.0% and 50.6 to
41.3% at ss) but grew at tt and 0.9 V from 8.5 to 15.5%. No mismatch samples
were run on it, and the l = 0.5 cascodes once reached 2.08% over 30 samples
at ff.

Switching at the ends of the range
----------------------------------

The same runs found what sets the held slope at 0.3 and 1.5 V. The PFD's
complement skew (up against up_b, dn against dn_b) moves by up to 14 ps over
offsets of 38 to 98 ps, and the pump takes each transmission gate's halves
from the two pins. Near the ends of the range only one half conducts, so the
skew becomes charge, and wider switches make it worse (p halves of 32 um on
both sides gave 26 to 30%). A complement made in the pump from one pin, with
an inverter and a matching pass gate a side, brought the slope at 0.3 and
1.5 V to 15 to 20% at every corner, but the added load on the PFD's pins took
UP's turn-on at ss and 1.5 V to 152 to 166 ps and the reset pulse to 243 to
257 ps.

Fix
---

Not kept yet. The sizes need the drawing to follow them, a mismatch run at ss
and trim 63 and a switch whose recovery does not grow with the cascodes. The
pump bench still judges trim 24 alone.
