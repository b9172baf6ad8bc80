Crossings
=========

The sign-off corners pair slow transistors with high R and C, low supply and heat, and fast transistors with the opposite. The specification's ranges also allow the other pairings, so each block's shortest bench is run once at four crossings of them. The runs are outside CI and judge nothing by themselves. Their figures are read against the rows of signoff/bowfin.toml and the start-up tests.

``make crossings`` runs ``tclsh scripts/crossings.tcl --out build/crossings``. Each crossing gets its own header from ``spice::header_of`` (the kit's combined library section of the process, with its res and cap sections swapped), every cell's schematic and the bench decks as scripts/run_deck.tcl builds them, with the crossing's supply. Two crossings run at a time, each bench in turn. Every cell is taken as signoff/bowfin.toml takes it, so the pump and the bias are their merged extractions. The figures below come from one run on the tree at revision bea0920 (the two-stage follower of the redrawn pump, and the PFD with its reset sensed at the pump's pins), which took 36 minutes beside other runs.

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

The pump bench (benches/pump.sp), the vco bench (benches/vco.sp with ``python3 -m measure vco``), the phases bench (benches/phases.sp with ``python3 -m measure phases``), the bias start-up (benches/startup_bias.sp) and the ring's start-up from the latched pattern (benches/startup_ring_latch.sp) run as they do at the corners. The charge bench runs its short cases alone, at trim 24, the trim register's reset value, because the crossing runs no search for the band, trim and lock point that its long case would need. The phases bench took under a minute a crossing, so it is included. The charge cases take about 10 minutes a crossing on the extraction.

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
     - 0.77
     - 0.91
     - 0.97
     - 0.49
   * - pump.junction_ua (at most 1)
     - 0.0006571
     - 0.0829
     - 0.08039
     - 0.0007014
   * - pump.icp_ua
     - 46.2
     - 51.3
     - 50.5
     - 49.7
   * - pump.leak_na
     - 0.008
     - 0.481
     - 0.462
     - 0.010
   * - charge.worst_fc (at most 0.3)
     - 3.62
     - 2.66
     - 3.74
     - 2.58
   * - charge.slope_err_pct (at most 10)
     - 181
     - 259
     - 283
     - 88
   * - charge.turn_on_ps (at most 150)
     - 1209
     - 1100
     - 1147
     - 1104
   * - charge.reset_pulse_ps (at most 250)
     - 239.6
     - 189.4
     - 227.3
     - 156.5
   * - charge.reset_margin_ps (at least 20)
     - -983
     - -919
     - -933
     - -954
   * - charge.reset_swing_pct (at least 90)
     - 104.1
     - 100.0
     - 99.9
     - 101.4
   * - vco.f_low_mhz (at most 500)
     - 214
     - 371
     - 314
     - 286
   * - vco.f_high_mhz (at least 800)
     - 921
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
     - 1.24
     - 0.67
     - 0.87
     - 0.90
   * - startup_ring_latch, band 0 and band 15 (at most 100 ns)
     - 5.1, 21.2
     - 6.5, 16.1
     - 8.0, 19.5
     - 4.8, 17.1


The bias settles at once after the 10 us ramp at every crossing. The start-up limits are those of tests/test_startup_bias.py and tests/test_startup_ring.py.

Misses
------

The pump, vco, phases, bias start-up and ring start-up figures meet their rows and limits at every crossing where they ran, and the charge bench's reset pulse is full swing and at most 250 ps at all four (239.6 ps at slow_cold).

The charge short cases miss at every crossing, as they do at the corners. The net charge per cycle at zero offset reaches 2.6 to 3.7 fC against 0.3 fC and the slope error 88 to 283% against 10%. The turn-on, read against each path's DC current, crosses 90% only near the end of a 1 ns pulse (1100 to 1209 ps), and the reset margin is therefore about -920 to -980 ps. Where the switch's current does reach 90% early, the UP turn-on is 120 to 197 ps and the DN turn-on 62 to 137 ps, so the slowest place for the UP switch is still slow_cold. These are the misses of the rows charge_over_vc, charge_slope, switch_turn_on and reset_pulse_margin at the corners, with the causes given in the failure notes "Pump charge gain short by the steered nodes' share of vc's step" and "Pump dummy follower trailed vc after a long pulse". They are kept on the pending list as crossing_charge.
