Pump paths coupled through the drawing
======================================

The drawn pump coupled its UP and DN signal nets and its vc to the dummy
follower. The twelve metal3 columns of the switch gates and the PFD inputs
stood side by side at 1.2 um pitch in the order up_gp, up_gn, up_gpb,
up_gnb, dn_gp, dn_gn, dn_gpb, dn_gnb, up, up_b, dn, dn_b, and each switch and
driver row placed UP and DN devices next to each other with their metal2
tracks running the whole row. The switch rows also ran vc's track beside
dummy's.

A redraw was tried that keeps the devices and wells as they are and moves
the paths apart. Each switch and driver row holds the UP devices on its left
and the DN devices on its right, about 3.4 um apart, with a strap of the
row's tap net (vss in n rows, vdd in p rows) through the gap. Each path's six
gate and pin columns stand on its own far side, beyond its steered node's
column, upx runs on metal4, and the UP and DN tracks of a row take
alternating slots and turn away from each other. vss tracks shield vc from
dummy in the switch rows and in both input-pair rows, and vc's column on the
right bus stands between a new vss column and the vss strap. drc gave 0
errors and lvs matched (signoff run signoff/pump.toml --only drc,lvs,pex), and
the cell grew from 144,200 to 145,595 um2.

The couplings below are read from the merged extraction by the pump bench's
``python3 -m measure couplings``, in fF.

.. list-table::
   :header-rows: 1

   * - Coupling
     - First drawing
     - Redraw
     - Budget
   * - largest between the paths' signal nets
     - 11.98 (dn to up_b)
     - 0.004 (up to dn)
     - at most 0.5
   * - DN's full-swing nets onto upx
     - 0.124
     - 0
     - at most 0.2
   * - UP's full-swing nets onto dnx
     - 0.101
     - 0
     - at most 0.2
   * - dnx to upx
     - 4.07
     - 0
     -
   * - vc to dummy
     - 34.3
     - 1.98
     -
   * - vc to the follower's largest (fold2, then tailp)
     - 7.23
     - 5.71 (tailp)
     -
   * - every capacitor on upx and on dnx
     - 61.6 and 25.4
     - 59.4 and 25.1
     -

The input pairs alone, extracted by Magic from their two rows, give vc to
dummy 1.42 fF, vc to tailp 5.65 fF, vc to bot2 2.85 fF and vc to top2 1.44 fF,
so the follower's couplings left on vc are those of the devices.

Results
-------

Every figure below is from the charge bench on the redrawn extraction,
in development runs on copies of revisions bb5eada and 0c17c9e, whose
circuits are the same (``signoff sim signoff/bowfin.toml charge --corner C
-j 1``), first with the PFD as committed and then with the PFD of the failure note "PFD widths grew faster
than the offset". The trims are the lock points' 39, 57 and 31 at tt, ss and
ff. The first two rows are the CI run of revision c808c42 on the first
drawing, where ff gave 98.2%, 0.86 fC, 2.49 fC, 110.7 ps and 24.9 ps.

.. list-table::
   :header-rows: 1

   * - Drawing and PFD, corner
     - charge_slope (%)
     - charge_final (fC)
     - charge_over_vc (fC)
     - switch_turn_on (ps)
     - reset_pulse_margin (ps)
   * - first drawing, ss
     - 55.5
     - 1.02
     - 4.07
     - 126.7
     - 100.5
   * - first drawing, tt
     - 78.6
     - 1.17
     - 1.01
     - 122.0
     - 60.8
   * - redraw, ss
     - 43.3
     - 2.88
     - 5.98
     - 150.2
     - 57.3
   * - redraw and new PFD, ss
     - 26.8
     - 2.28
     - 4.24
     - 180.4
     - 31.4
   * - redraw and new PFD, tt
     - 31.2
     - 0.87
     - 3.14
     - 133.3
     - 28.3
   * - redraw and new PFD, ff
     - 59.3
     - 0.19
     - 2.61
     - 65.5
     - 56.0

With the redraw and the new PFD the held slope error at 0.9 V came to 10.1,
11.7 and 23.0% at ss, tt and ff, against 38.4, 50.3 and 69.5% with the new
PFD on the first drawing, and the PFD's width error at the pins to 0.97 to
1.28 ps. The worst interval moved to the ends of the range, 19.2 and 26.8% at
0.3 and 1.5 V at ss, 31.2 and 24.7% at tt, and 59.3% at 0.3 V at ff.

The redraw also moves the pump's gain near lock, which the bandwidth rows
carry. The model bench on the redraw with the committed PFD
(``signoff sim signoff/bowfin.toml model --corner C -j 1``) read gains of
0.98 to 1.05 times Icp at tt, 0.90 to 1.22 at ss and 0.98 to 1.07 at ff, and
bandwidths of 2.61 to 3.49, 3.12 to 3.99 and 3.15 to 3.26 MHz, so
bandwidth_low missed at tt and N = 7 (2.61 MHz). The filter and the
calibration's constant were sized for gains of 0.98 to 1.71 times Icp. The
model's closed form on those terms gives 3.56 to 5.28 MHz and at most
0.83 dB with R at 13 kohm, 4.30 to 5.88 MHz and 1.43 dB at 15 kohm, while
raising CAL_NUMERATOR by the same ratio clamps the trim at ss.

Cause
-----

The couplings were the layout's. What the redraw leaves is the pump's own
switching at the ends of the range and a slower DN turn-on at 1.5 V. At ss
and 1.5 V only the p half of DN's transmission gate conducts (about 614 ohm),
and its current took 150.2 ps to reach 90% of the DC current on the redraw
and 180.4 ps with the new PFD, against 88.0 ps on the first drawing (the row's
126.7 ps there is UP's).

Development runs of the held case at ss, trim 57 and 1.5 V, with dnx, the
dummy node, the DN gate nets and the DN mirror's nodes saved, put the time in
the release of the p switch to the dummy node. When dn_gpb rises, that switch
puts its channel charge onto dnx, and charge that lands after the vc switch
has taken over drains only through the vc switch, about 91 fF at about 56 ps.
A 90% reading leaves room for about 0.4 fC. On the redraw the pin and gate
nets carry less wiring (dn from 34.3 to 15.6 fF, dn_b from 30.9 to 21.3 fF),
so dn_gp falls sooner, and the kick on dnx peaked 14.2 mV above its final
level 95 ps after turn-on, after the dummy switch had let go, against 6.6 to
7.8 mV and 38 ps on the first drawing. The new PFD sets dn_b about 6 ps later
against dn, which delays dn_gpb's rise by as much and adds the rest. The
mirror, cascode and follower nodes (dnb, vcn, pwell, vgn) moved by under
0.2 mV.

A p gate driver whose pull-up is 12 um in place of 4 um (xdngpbp, and
xupgpbp alike) takes DN's turn-on at ss and 1.5 V from 180.4 to 81.6 ps with
the new PFD, with 74.8 to 104.1 ps over 0.3 to 1.2 V and a make-before-break
overlap of about 17 ps left. It adds about 8 um of gate to up_b and dn_b, so
the PFD's balance of the pins must be set again with it, and tt and ff were
not run.

Fix
---

Not kept yet. The redraw is not committed, because it misses
switch_turn_on at ss until the p gate drivers are widened, and with the gain
near lock at about Icp the filter's R must be re-sized with it (about
13 kohm) before the bandwidth rows hold.
The couplings are printed by every pump bench, so the redraw's budgets are
read wherever it is simulated.
