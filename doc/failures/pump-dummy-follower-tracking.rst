Pump dummy follower trailed vc after a long pulse
=================================================

The first cut's follower left the dummy node 17 to 47 mV from vc in the 1 ns
offset cycles of the pin harness (the pump's pins driven through 50 ohm, the
filter's R and C2 with C1's node held), and on the extraction the up current
never reached 90% of its DC current at tt and 1.2 V. The follower that
replaced it is a folded cascode with complementary low-threshold pairs, which
drives a class A output stage with a Miller capacitor into the 5 pF hold
capacitor. Three versions missed before the committed one.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Follower
     - Result
   * - Output stage of 80 uA (about 1 mS), Miller capacitor of 0.8 pF, with
       and without a nulling resistor of 4 to 12 kOhm
     - Development runs t4k to t12k and at10 to at22 of the follower alone
       on the schematic at ss, 50 uA pulled from the dummy node for 1 ns:
       loop crossover 14 to 22 MHz with 14 to 36 degrees of margin,
       overshoot 2.8 to 7.4 mV after an 8.3 mV pull, and still up to 6 mV off
       10 ns later. Feeding the capacitor into the cascode's source
       instead gave 8.7 to 64 mV of overshoot.
   * - Output stage of 160 uA at l = 0.35 (about 2 mS), Miller capacitor of
       1.9 pF, 5 uA tails
     - Run f2b of the follower alone recovered a 7 mV pull to within 0.25 mV
       in 10 ns. In the pin harness (run s1, schematic with the drawing's
       estimated wire loads) the dummy node stood 2 to 35 mV from vc at the
       next switch-on, and six
       of eighteen switch-ons missed 150 ps: DN at tt and 0.3 V (peak 85.4% of
       DC), UP at tt and 1.5 V (83.2%), UP at ss and 0.3 V (987 ps), DN at ss
       and 0.3 V (75.6%), UP at ss and 1.5 V (57.8%), DN at ss and 1.5 V
       (978 ps).
   * - As above with a Miller capacitor of 0.5 pF and 10 uA tails
     - Overshoot of 4.2 mV after an 8 mV pull at tt (run p7, follower alone,
       schematic), and with vc stepping as in the harness the dummy node rang
       for over 30 ns.

The output pole, the output stage's transconductance over the 5 pF, sits near
30 MHz at 1 mS, so a loop crossing at 14 to 22 MHz had little margin. With
2 mS a pull settles within about 10 ns, but in the pin harness vc itself moves: it rises by
about 45 mV on C2 during the 1 ns pulse and falls back through R with a time
constant of 12 ns. Through 1.9 pF the 5 uA tails slewed the output gate at
about 2.6 mV/ns, so the dummy node was still catching up, on the side that
slows the leading switch, when the next pulse began.

The committed follower has 10 uA tails and a Miller capacitor of 1 pF, which
slew the output gate at 10 mV/ns. The dummy node now trails vc's decay, on the
side that speeds the leading switch, and every switch turns on within 150 ps.
Development runs s5 (schematic with the estimated wire loads) and e2 (the
merged extraction of the drawn pump and bias), trims 22, 34 and 14 at tt, ss
and ff:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Figure
     - tt
     - ss
     - ff
   * - UP turn-on at 0.3, 0.9, 1.5 V (ps), s5
     - 52, 67, 47
     - 62, 67, 67
     - 42, 67, 37
   * - DN turn-on at 0.3, 0.9, 1.5 V (ps), s5
     - 47, 72, 42
     - 62, 77, 57
     - 37, 57, 37
   * - UP turn-on at 0.3, 0.9, 1.5 V (ps), e2
     - 62, 72, 47
     - 82, 72, 82
     - 47, 82, 42
   * - DN turn-on at 0.3, 0.9, 1.5 V (ps), e2
     - 57, 87, 47
     - 97, 97, 67
     - 47, 67, 37
   * - dummy node less vc before the UP pulse (mV), e2
     - +13.7, +18.0, +13.8
     - +0.9, +22.5, -0.4
     - +18.2, +20.8, +17.0
   * - standing error with both switches off, 0.3 to 1.5 V (mV), e2
     - -0.160 to +0.046
     - -0.018 to +0.115
     - -0.129 to +0.028
   * - DC output transconductance G (mS), e2
     - 713 to 3911
     - 568 to 2543
     - 942 to 5462
   * - 46 uA pull for 1 ns: what remains 9 ns later, e2
     - 1 to 6%
     - 5 to 10%
     - 6 to 16%

In lock the pulses are short and vc moves by a few millivolts, so the dummy
node stays within the standing error above and the net charge of the steered
nodes is (Cs_up + Cs_dn)(Vos + dI / G), well under 0.15 fC. The overshoot after
a pull is what the slope relation's second term sees, and the pump then takes
370 to 390 uA from vdd, of which 160 uA is the output stage.
