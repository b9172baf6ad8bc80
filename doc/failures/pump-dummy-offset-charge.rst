Pump net charge follows the dummy amplifier's offset
====================================================

After the switches were mended, development runs of the PFD driving the
pump at the slow corner (trim 24, vc's node loaded by the filter's R and C2
with C1's node held, 100 ns of switching) still gave net charges per cycle
of +0.16 fC at vc = 0.3 V, -0.28 fC at 0.9 V, -1.29 fC at 1.2 V and
-0.87 fC at 1.5 V. The same pump with the dummy node tied to vc by an ideal
source gave -0.23 to +0.02 fC over the whole range, so the switching budget
of 0.3 fC is missed because of the dummy node alone.

When a side is switched onto vc its steered node moves by the difference
between vc and the dummy node, and the charge of that node goes into vc.
The steered nodes hold about 150 fC/V, mostly the drains of the cascodes,
and the dummy amplifier (two five-transistor halves with tied outputs)
leaves the dummy node up to 8 mV from vc, because its gain is only about
40 where one half works alone and the two halves hand over near mid-range.
The UP and DN currents that meet at the dummy node between pulses differ by
up to 1%, which adds the amplifier's load error at the ends of the range.

Attempts, each read at the slow corner in the same development run:

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Change
     - Charge per cycle at 0.3, 0.6, 0.9, 1.2, 1.5 V (fC)
   * - Transmission gates and cascodes of 256/1 and 96/1, amplifier as in the first cut
     - +1.35, +0.43, -0.30, -1.16, -2.23 (with 128/0.5 and 48/0.5 cascodes)
   * - Amplifier loads of l = 8 and pairs of l = 4, 20 uA tails
     - +0.6, +0.2, -0.1, -0.4, -1.2 after 60 ns and still drifting, since the mirror pole moved to about 50 ns. The pairs also loaded vc (see the note on the amplifier's input load), and the tails took the pump, PFD and bias past 0.5 mW.
   * - Cascodes of 128/0.5 and 48/0.5, to halve the steered nodes
     - +1.0, +0.35, -0.13, -0.68, -1.80 after 150 ns with the large pairs. With the small pairs the mirrors moved by 1% over vc at ff and 30 mismatch samples reached 2.08%, so l = 1 was restored.
   * - Input devices one finger in five wider than the feedback devices
     - +0.16, about +0.2, -0.28, -1.29, -0.87 (the committed pump)

The charge bench, run with its switch probes summing both parts of each
transmission gate (a copy of scripts/charge.tcl, since the committed bench
reads only xupon and xdnon), gave at the model's trim:

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - Figure
     - tt (trim 22)
     - ss (trim 34)
     - ff (trim 14)
   * - charge at 0.3, 0.6, 0.9, 1.2, 1.5 V (fC)
     - -0.90, +0.49, -0.16, -1.30, -0.65
     - +0.27, +0.70, -0.35, -1.43, -1.64
     - -1.26, +0.23, -0.56, -1.10, -0.93
   * - fitted final charge at the lock point (fC)
     - -0.16 at 0.89 V
     - -1.02 at 1.12 V
     - -0.30 at 0.81 V
   * - slope error, worst over vc (%)
     - 43 (7 to 8 from 0.6 to 1.2 V)
     - 55
     - 30 (7 to 10 from 0.6 to 1.2 V)
   * - slower turn-on, worst over vc (ps)
     - 134
     - 153
     - 95

The slope error is largest at the ends of the range, where a one-sided
pulse of 1 ns already gives much less than Icp (17 uA for UP at 1.5 V at
ss) and the gains at 20 and 40 ps differ between a late and an early fb by
up to 20 uA. That asymmetry was not explained before the design was frozen.

The remaining error needs a dummy buffer whose gain holds from 0.3 to
1.5 V within the power share of the pump, PFD and bias (0.5 mW, of which
the pump and bias already take 0.50 mW at tt), or steered nodes of a few
tens of femtofarads without losing the mirrors' output resistance.
