Behavioural PFD reset settled halfway
=====================================

The first behavioural loop deck never locked. Its PFD fed the product of the two
latch states through an RC delay back into their reset, and that loop found a
stable point with both latches near 0.7 and the reset half asserted. UP and DN
then stayed on together and vc wandered over 0.9 to 1.6 V.

The reset is now the AND of the thresholded states through an ideal delay line
of 150 ps, terminated in its own impedance. It stays asserted for a whole delay
once both states are high, as the reset of a logic PFD does, and can't rest at
an intermediate level.
