Ring tuning compressed at the top of the range
==============================================

With a single degenerated native device for the tuning current, the local
slope of band 0 at tt fell from 1.3 to 0.6 of the chord between 0.35 and
0.65 of vdd, far outside the 15% that the calibration allows. Two effects
added up. The frequency of the lightly starved ring saturates with current,
close to f = 1.2 GHz x I / (I + 26 uA) with an ideal source in place of the
tuning device. And the tuning device drained into the pfet diode at about
0.95 V, so it left saturation above vc = 1.1 V.

The pfet bias diode and starving devices are now low-threshold, which holds
vbp near 1.05 V. The inverters were made twice as strong against the starving
devices. The tuning current is split into a native branch, linear from the
bottom of the range, and a low-threshold branch whose slope grows above 0.5 V
and cancels the saturation. Before the later changes to the cross-coupling and
the starving devices, the local slope stayed within 14% of the chord in bands
0 and 15 at every corner, and within 13.4% in every band at tt.

On the final ring (vco bench, schematic) the local slope stays within 15.0% of
the chord in every band at tt, with band 0 at the edge (15.0%) and band 15 at
13.6%. At ff it misses the budget in every band measured, from 17.3% (band 8)
to 18.9% (band 0). The stronger cross-coupling and starving devices brought
the compression back at the fast corner, and this is not yet fixed.
