Bias logic gate contacts under the metal1 minimum area
======================================================

The kit's generator puts a gate contact at both ends of a transistor. On
the l = 0.15 um devices of the tap select logic and switches, the metal1 of
one such contact is 0.29 um by 0.23 um, below the 0.083 um2 minimum area of
metal1. Magic's DRC of the first drawing flagged every contact left
unconnected, the lower one of each nfet and the upper one of each pfet.

Those contacts are now widened to 0.5 um, and the drawing has no DRC
error.
