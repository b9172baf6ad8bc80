Top bands stopped overlapping at ss
===================================

To move band 15 at ff and 0.3 V away from its limit, the unit capacitor of the
band bank grew from 2.2 um to 2.4 um square. At ss band 0 then ran from 728 to
841 MHz and band 1 from 626 to 727 MHz, so the two did not overlap at all. The
step between the top bands is the largest of the binary bank (about 16%), and
at ss a band tunes by only 15% over 0.3 to 1.5 V, against 23% at tt.

The degeneration of the low-threshold tuning branch went from 13 kohm to
10 kohm, which widens every band, and the unit capacitor went back to 2.3 um.
At ss bands 0 and 1 then overlap by 13% of the narrower span, and band 15 at
ff and 0.3 V runs at 468 MHz.
