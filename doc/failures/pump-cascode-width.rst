Pump up cascode could not shrink for a smaller upx
==================================================

The cascode drains are most of each steered node, so the cascodes were tried
narrower. In a development run of the pump bench's sweep on the schematic at
ss (with the two-stage follower), narrowing the p cascodes and their reference
diodes from 256/1 to 192/1 moved the mismatch at 1.5 V from -0.98% to -1.21%,
while 0.3 to 1.2 V did not change. UP has 210 mV for its source, cascode and
switch there, and the narrower cascode needs more of it, which is the margin
that the mismatch samples at ss live on. The p cascodes stay at 256/1.

DN has 300 mV at 0.3 V, and the n cascode and its reference diode at 72/1
instead of 96/1 left the mismatch within 0.03% at every vc in the same run.
On the extraction (development run e2 against e1, both switches off) dnx fell
from 118.5, 91.0 and 88.9 fF to 99.2, 76.0 and 75.2 fF at tt and 0.3, 0.9 and
1.5 V. Upx stays at 151 to 217 fF at tt, and reaches 472 fF at ss and 1.5 V,
where the cascode leaves saturation and couples upx to upb.
