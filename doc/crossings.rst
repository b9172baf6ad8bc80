Crossings
=========

The sign-off corners pair slow transistors with high R and C, low supply and heat, and fast transistors with the opposite. The specification's ranges also allow the other pairings, so each block's shortest bench is run once at four crossings of them. The runs are outside CI and judge nothing by themselves. Their figures are read against the rows of signoff/bowfin.toml and the start-up tests.

``make crossings`` runs ``tclsh scripts/crossings.tcl --out build/crossings``. Each crossing gets its own header from ``spice::header_of`` (the kit's combined library section of the process, with its res and cap sections swapped), every cell's schematic and the bench decks as scripts/run_deck.tcl builds them, with the crossing's supply. Two crossings run at a time, each bench in turn. Every cell is taken as signoff/bowfin.toml takes it, so the pump and the bias are their merged extractions. The vco, phases and start-up figures below come from one run on the tree at revision bea0920 (the two-stage follower of the redrawn pump, and the PFD with its reset sensed at the pump's pins), which took 36 minutes beside other runs. The pump and charge figures come from ``tclsh scripts/crossings.tcl --crossing NAME --bench pump --bench charge`` at revision e538023, one crossing a core, with the filter of 10 kohm and 48 pF and the charge bench's held case, which took 784 to 882 s of CPU a crossing.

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

The pump bench (benches/pump.sp), the vco bench (benches/vco.sp with ``python3 -m measure vco``), the phases bench (benches/phases.sp with ``python3 -m measure phases``), the bias start-up (benches/startup_bias.sp) and the ring's start-up from the latched pattern (benches/startup_ring_latch.sp) run as they do at the corners. The charge bench runs its short cases and its held case at trim 24, the trim register's reset value, and the held case at the short cases' five vc, because the crossing runs no search for the band, trim and lock point that its long case would need. The phases bench took under a minute a crossing, so it is included.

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
     - 3.99
     - 2.62
     - 4.10
     - 2.55
   * - charge.slope_err_pct (at most 10)
     - 240.6
     - 89.1
     - 48.7
     - 108.2
   * - charge.turn_on_ps (at most 150)
     - 146.4
     - 158.3
     - 125.5
     - 111.9
   * - charge.reset_pulse_ps (at most 250)
     - 236.0
     - 188.3
     - 223.9
     - 156.6
   * - charge.reset_margin_ps (at least 20)
     - 79.5
     - 22.8
     - 86.8
     - 38.0
   * - charge.reset_swing_pct (at least 90)
     - 104.2
     - 100.2
     - 100.0
     - 101.4
   * - charge.width_err_ps
     - 13.9
     - 11.3
     - 10.9
     - 8.4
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

The pump, vco, phases, bias start-up and ring start-up figures meet their rows and limits at every crossing where they ran, and the charge bench's reset pulse is full swing, at most 250 ps (236.0 ps at slow_cold) and at least 22.8 ps longer than the slower turn-on at all four.

The charge bench misses at every crossing, as it does at the corners. The net charge per cycle at zero offset on the filter reaches 2.5 to 4.1 fC against 0.3 fC, and the held slope error is 48.7 to 240.6% against 10%, with the PFD's width difference 8.4 to 13.9 ps away from the offset. The turn-on read in the held case's 1 ns cycles meets 150 ps at three crossings and misses at fast_hot_low_supply, 158.3 ps, where the corners' worst is 126.7 ps at ss. These are the misses of the rows charge_over_vc and charge_slope at the corners, with the causes given in the failure note "Pump charge slope steep near zero offset on the drawn pump", and the turn-on at fast_hot_low_supply is a miss of its own. They are kept on the pending list as crossing_charge.
