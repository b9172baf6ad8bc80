PFD up and dn edges matched at the pump's pins
==============================================

With ref and fb aligned, the previous driver set dn about 15 ps before up and
reset it about 16 to 20 ps after, so DN was on some 35 ps longer than UP in
every locked cycle. dn's set path was 1.4 times up's, for dn's heavier load,
but its nand kept up's pfet on d while its output inverter's gate was 1.35
times wider, so dn's reset edge was the slower one.

The driver now scales dn's q path and its whole nand, both edges, with the
gate of dn's inverter, and leaves the q_b paths of the two sides equal. Each
figure below is the up crossing of vdd/2 less the dn crossing, rise/fall in
ps, from a development deck of the charge bench's circuit on the extracted pump
with its bias and filter, vc held at 0.9 V, trims 22, 34 and 16 at tt, ss and
ff. The scale is that of dn's q path and nand, up's being 1.

.. list-table::
   :header-rows: 1

   * - dn driver
     - tt
     - ss
     - ff
   * - previous revision, scale 1.4 on the q path and the nand's nfets only
     - +14.4/-15.9
     - +16.7/-20.0
     - +14.7/-13.1
   * - q path and nand at 1.35, dn's q_b path at 0.65 of up's
     - +24.3/+0.6
     - +32.3/+1.9
     - +20.1/-1.1
   * - q path and nand at 1.35, q_b paths equal
     - +5.5/+0.9
     - +7.0/+2.3
     - +6.7/-0.9
   * - the same at 1.25, dn_b's pfet 9.4 um
     - +2.3/-1.7
     - +3.0/-0.8
     - +2.4/-2.7
   * - the same at 1.2, dn's nfet 6.8 um
     - -0.9/-0.7
     - -1.0/+1.1
     - +2.3/-2.4
   * - the same at 1.26, dn's inverter 6.0/17.45 um
     - +2.4/-0.3
     - +3.4/+1.0
     - +3.1/-1.6
   * - committed: 1.205, dn's inverter 5.8/16.05 um, dn_b's 5.6/9.4 um
     - -0.3/-0.1
     - +0.6/+1.3
     - +1.8/-1.4

The q path sets most of dn's rise at tt and ss but little of it at ff, where
dn's output pfet sets it, so the ff rise is the one nearest its 2 ps. The
committed skews are the same to 0.1 ps at vc = 0.3 and 1.5 V. At the four
crossings (trim 24) they are -1.5/-0.7 at slow_cold, -7.7/+0.3 at
fast_hot_low_supply, +0.3/+1.4 at slow_low_rc and +2.2/-1.4 at fast_high_rc,
so the rise at fast_hot_low_supply, where dn now rises 7.7 ps after up, is not
matched.

The complements stay within 20 ps at tt, ss and ff (the worst, -14/-19 on up
at ss and vc = 0.3 V, was -16/-20) and at three crossings, but at
fast_hot_low_supply dn's set edge is now 21 to 24 ps after dn_b's (vc = 0.3 to
1.5 V), against 15 ps at vc = 1.5 V before, because dn's q path is slower than
the 1.4 it had. A narrower dn_b nfet brings it back but pulls up_b's reset
edge away from up's at ss, through the dn to up_b coupling:

.. list-table::
   :header-rows: 1

   * - dn_b's nfet
     - up/up_b at ss, vc = 0.3 V
     - dn/dn_b at fast_hot_low_supply, vc = 1.5 V
   * - 5.6 um (committed)
     - -14/-19
     - +24/+13
   * - 5.2 um
     - -14/-22
     - +20/+11
   * - 5.2 um, pfet 10.4 um
     - -14/-24
     - +17/+13
   * - 4.8 um
     - -14/-26
     - +17/+10

In the charge bench's short cases at tt (trim 22) up and dn now cross within
0.3 ps of each other on both edges at every vc, but the net charge per cycle at
zero offset, cycle 49, is still -1.18, +0.49, +1.44, -2.22 and -1.60 fC at
vc = 0.3, 0.6, 0.9, 1.2 and 1.5 V, against -0.88, -1.40, -2.52, -1.13 and
+0.52 fC with the previous driver, and the bench's charge_fc is -1.17, +0.56,
+1.62, -2.17 and -1.59 fC. What is left changes sign over vc with matched
edges, so it comes from the pump's switches and is past the 0.3 fC limit.

At ss (trim 34) the bench's skews are +0.6/+1.3 ps and charge_fc is +0.77,
+1.45, +0.41, -1.54 and -1.81 fC; at ff (trim 16) they are +1.8/-1.4 ps and
charge_fc is -2.58, -0.55, +0.59, -1.74 and -2.97 fC, at the same five vc.
The reset pulse is 242 to 243 ps at ss and 143 to 145 ps at ff.
