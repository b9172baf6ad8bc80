Bandwidth and peaking missed on the loop as built
=================================================

Until the model bench measured the ring's lag, the capacitance at vc and the pump's gain near lock, bandwidth_low, bandwidth_high and peaking were judged on a loop of Icp, the filter's own C2 and a ring that follows vc at once. In that form the CI run of revision 2e5ba02 gave 3.53 to 4.37 MHz and at most 0.96 dB, met at every corner and N.

Cause
-----

The model bench now measures each term at every corner and at each N's lock point (doc/model.rst, section The loop as built). The first runs of it kept the first filter (R of 20 kohm from four 5 kohm units, C1 of 24 pF, C2 of 0.6 pF) and CAL_NUMERATOR = 8500:

.. list-table:: ``tclsh scripts/loop.tcl --stage gain --corner C`` on the first filter, merged extractions of the pump and bias
   :header-rows: 1

   * - Corner
     - Lag (ns)
     - Capacitance at vc (pF)
     - Gain near lock over Icp
     - Bandwidth (MHz)
     - Peaking (dB)
     - Least margin (degrees)
   * - tt
     - 9.05 to 9.89
     - 0.800 to 0.807
     - 0.97 to 1.65
     - 4.90 to 7.88
     - 1.75
     - 48.3
   * - ss
     - 12.72 to 13.43
     - 1.033 to 1.163
     - 1.26 to 1.36
     - 5.53 to 5.93
     - 2.87
     - 42.2
   * - ff
     - 6.96 to 7.27
     - 0.718 to 0.725
     - 1.07 to 1.70
     - 5.71 to 8.23
     - 1.01
     - 54.6

The same runs give 3.53 to 4.37 MHz and 0.58 to 0.96 dB without the three terms. The gain near lock raises the crossover by up to 1.7 times, and the lag and the small capacitance at vc take the margin at ss down to 42 degrees. Bandwidth misses 6 MHz at tt, ss and ff, and peaking misses 1.5 dB at tt and ss.

The gain near lock scatters over N because the charge against offset is S-shaped (failure note "Pump charge slope steep near zero offset on the drawn pump"). At tt and trim 33 the charge per cycle on the filter rose by 2.7 fC from -40 to -20 ps and by about 1.1 fC over each 20 ps beyond, so a lock point whose zero-charge offset falls near the steep part sees up to 1.7 times Icp.

Attempts
--------

1. The first filter with the measured terms, above. Missed.
2. R halved to 10 kohm (two of the same 5 kohm units, so it still tracks the bias's sense resistor) and C1 doubled to 48 pF, with C2 kept at 0.6 pF so that the steered nodes' share of each pulse does not grow. R C1 is unchanged, and the third pole of R and the capacitance at vc moves up by two. With CAL_NUMERATOR raised to 11360 the runs gave 2.87 to 5.23 MHz at tt, 3.98 to 4.44 MHz at ss and 3.15 to 5.18 MHz at ff, with at most 1.24 dB and at least 61.2 degrees. bandwidth_low missed at tt (2.87 MHz at N = 7).
3. The same filter with CAL_NUMERATOR at 12200, chosen from the runs of attempt 2 by scaling each lock point's Icp and gain near lock with its new trim, and the gain run's sweep widened to 80 ps either way, because the zero-charge offset reached 27 ps at ff and N = 5. The runs gave 3.21 to 5.65 MHz at tt, 3.78 to 4.91 MHz at ss and 3.40 to 5.43 MHz at ff, with at most 1.18 dB (ff, N = 5) and at least 59.7 degrees (ss, N = 6). Every row is met, by 0.21 MHz at the low end (tt, N = 7) and 0.35 MHz at the high end (tt, N = 5).

Fix
---

The filter is R = 10 kohm, C1 = 48 pF and C2 = 0.6 pF, and CAL_NUMERATOR is 12200. The trims at N = 8 are 39, 57 and 31 at tt, ss and ff. The spread over N at one corner (1.76 times at tt) comes from the pump's gain near lock, which one constant cannot follow, so the constant centres the spread over every corner and N rather than putting tt at N = 8 on 4.24 MHz, where it sits at 3.61 MHz. The gain near lock returns to Icp within 10% only when the pump's charge follows the phase through zero with the slope Icp (pending charge_slope).

The three attempts' runs are ``tclsh scripts/loop.tcl --stage gain --corner C`` on the merged extractions, with six such runs sharing the machine.
