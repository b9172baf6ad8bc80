Crossings
=========

The sign-off corners pair slow transistors with high R and C, low supply and heat, and fast transistors with the opposite. The specification's ranges also allow the other pairings, so each block's shortest bench is run once at four crossings of them. The runs are outside CI and judge nothing by themselves. Their figures are read against the rows of signoff/bowfin.toml and the start-up tests.

``make crossings`` runs ``tclsh scripts/crossings.tcl --out build/crossings``. Each crossing gets its own header from ``spice::header_of`` (the kit's combined library section of the process, with its res and cap sections swapped), every cell's schematic and the bench decks as scripts/run_deck.tcl builds them, with the crossing's supply. Two crossings run at a time, each bench in turn. The figures below come from one run on the tree at commit ea94bbc (the transmission-gate pump of a06c554), which took 22 minutes and 2378 s of CPU.

.. list-table::
   :header-rows: 1
   :widths: 26 14 10 10 10 30

   * - Crossing
     - Process
     - vdd
     - Temp
     - R, C
     - Pairing
   * - slow_cold
     - ss
     - 1.71 V
     - -40 C
     - high
     - slow and cold
   * - fast_hot_low_supply
     - ff
     - 1.71 V
     - 125 C
     - low
     - fast and hot at low supply
   * - slow_low_rc
     - ss
     - 1.71 V
     - 125 C
     - low
     - slow transistors, low R and C
   * - fast_high_rc
     - ff
     - 1.89 V
     - -40 C
     - high
     - fast transistors, high R and C

Benches
-------

The pump bench (benches/pump.sp), the vco bench (benches/vco.sp with ``measure.py vco``), the phases bench (benches/phases.sp with ``measure.py phases``), the bias start-up (benches/startup_bias.sp) and the ring's start-up from the latched pattern (benches/startup_ring_latch.sp) run as they do at the corners. The charge bench runs its short cases alone, at trim 24, the trim register's reset value, because the crossing runs no search for the band, trim and lock point that its long case would need. The phases bench took under a minute a crossing, so it is included. The vco bench takes 5 to 7 minutes and the charge cases 3.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure (limit)
     - slow_cold
     - fast_hot_low_supply
     - slow_low_rc
     - fast_high_rc
   * - pump.mismatch_pct (at most 2)
     - 0.79
     - 0.80
     - 1.05
     - 0.51
   * - pump.junction_ua (at most 1)
     - 0.0007
     - 0.53
     - 0.52
     - 0.0008
   * - pump.icp_ua
     - 38.7
     - 51.4
     - 51.1
     - 45.6
   * - pump.leak_na
     - 0.008
     - 0.082
     - 0.082
     - 0.008
   * - charge.worst_fc (at most 0.3)
     - 3.96
     - 3.20
     - 1.56
     - 1.15
   * - charge.slope_err_pct (at most 10)
     - 46.8
     - 52.6
     - 53.1
     - 42.6
   * - charge.turn_on_ps (at most 150)
     - 227
     - 163
     - 109
     - 129
   * - charge.reset_pulse_ps (at most 250)
     - 185
     - 153
     - 201
     - 117
   * - charge.reset_margin_ps (at least 0)
     - -58.7
     - -25.9
     - 74.3
     - -23.5
   * - vco.f_low_mhz (at most 500)
     - 214
     - 371
     - 314
     - 286
   * - vco.f_high_mhz (at least 800)
     - 920
     - 1091
     - 881
     - 1393
   * - vco.overlap_pct (at least 10)
     - 34.7
     - 26.7
     - 19.0
     - 51.8
   * - phases.spacing_err_ps (at most 10)
     - 2.07
     - 0.92
     - 1.55
     - 1.15
   * - startup_bias iref, both ramps (15 to 25 uA)
     - 16.8
     - 20.3
     - 20.6
     - 18.3
   * - startup_bias settling after the 10 ns ramp (at most 2 us)
     - 1.19
     - 0.63
     - 0.82
     - 0.87
   * - startup_ring_latch, band 0 and band 15 (at most 100 ns)
     - 5.1, 21.1
     - 6.5, 16.1
     - 8.0, 19.5
     - 4.8, 17.0

The bias settles at once after the 10 us ramp at every crossing. The start-up limits are those of tests/test_startup_bias.py and tests/test_startup_ring.py.

Misses
------

The pump, vco, phases, bias start-up and ring start-up figures meet their rows and limits at every crossing. The tightest are the vco's top frequency at slow_low_rc (881 MHz against 800 MHz) and the pump's mismatch there (1.05% against 2%).

The charge short cases miss at every crossing, as they do at the corners. The net charge per cycle at zero offset reaches 1.1 to 4.0 fC against 0.3 fC, largest at 1.5 V, and the slope error is 43 to 53% against 10%, set at 0.3 V and 1.5 V. Between 0.6 V and 1.2 V the slope error is 4.5 to 35%. The UP switch's turn-on at 1.5 V is 227 ps at slow_cold and 163 ps at fast_hot_low_supply, against 150 ps, and there the reset pulse is shorter than the slower turn-on (by 58.7 ps and 25.9 ps). At fast_high_rc the shortest reset pulse at 0.9, 1.2 and 1.5 V is shorter than the UP switch's turn-on there (125, 113 and 129 ps), by up to 23.5 ps. The charge rows are pending at the corners, and the crossings add the slow and cold supply edge at 1.5 V as the worst place for the UP switch.
