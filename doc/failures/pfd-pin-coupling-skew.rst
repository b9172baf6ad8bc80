PFD output crossings pulled apart by the pump's pin coupling
============================================================

The extraction couples the pump's PFD inputs to each other: 11.4 fF from up to
up_b, 11.7 fF from dn to dn_b and 11.3 fF from dn to up_b, and 2 to 3 fF
between the other pairs. With ref and fb aligned all four pins switch at once,
so each coupling to a pin that moves the other way counts twice. dn and up_b
then see about 55 fF and up and dn_b about 40 fF, against 27.5 to 33.9 fF to
ground. The reset of up and dn is sensed from up and dn, and that of up_b and
dn_b from up_b and dn_b, so a skew of the set edges passes into the reset
edges too.

Figures are the set and reset skews in ps (the up crossing less the up_b
crossing, and likewise for dn), from a development deck of the charge bench's
circuit at vc = 0.9 V and trim 24, with ref and fb aligned.

.. list-table::
   :header-rows: 1

   * - Driver
     - tt, up and dn
     - ss, up and dn
     - ff, up and dn
   * - every output inverter sized for its pin, one set path for both sides (revision 6fb4052)
     - +5/-7, +19/+8
     - -4/-20, +14/+1
     - +14/+2, +24/+11
   * - dn_b inverter narrowed to wn = 4.6 um, dn pfet widened to 20 um
     - +4/-15, +12/+7
     - -5/-31, +4/-1
     - +13/-2, +21/+12
   * - the same, with up_b's pfet widened to 14 um
     - -7/-9, +9/+6
     - -19/-26, -1/-4
     - +5/+3, +19/+12
   * - nor sense of up_b and dn_b narrowed to wp = 8 um
     - -3/-39, +12/-25
     - -11/-55, +7/-40
     - +4/-27, +16/-15

Sixteen further trials, each a step of 20% on one of the eight output widths,
left the worst skew over tt, ss and ff between 22 and 30 ps. At slow_cold and fast_hot_low_supply
the first driver's dn skew reached +30/+16 and +28/+18.

dn's set edge carries the heaviest load, so the dn side's set path (the
inverter and pass gate after the flop and the nfets of its merge nand) was made
1.4 times wider, dn's nfet 6.2 um and up_b's pfet 13 um. The skews were
within 20 ps at every corner and crossing, at vc = 0.3, 0.9 and 1.5 V. The
largest, -16 to -20 ps on up at ss and slow_low_rc, came from the pump's pins
at 125 C, where up_b falls and rises later than up.

That set dn about 15 ps before up and reset it about 16 to 20 ps after, which
"PFD up and dn edges matched at the pump's pins" describes with the driver that
replaced it.
