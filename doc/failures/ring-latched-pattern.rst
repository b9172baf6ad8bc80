Ring held the latched pattern
=============================

With the cross-coupled inverters at 0.3 of the main ones, the start-up bench
that sets alternate stages high and low by .ic never saw a cycle. At tt, in
bands 0 and 15, ph0 and ph4 stayed at 1.53 V and ph1 and ph5 at 0.18 V for the
whole 150 ns, and the small difference left by the unequal tap loads decayed.
In that state the inputs of the cross-coupled inverters sit far from their
trip point, so their gain is too low to make the difference grow. The rule of
thumb of 0.15 holds for a symmetric start at full swing, not for a starved ring.

At 0.5 the ring left the pattern after 13 ns in band 0 and 36 ns in band 15.
The cross-coupling is now 0.6, which starts within 26 ns at every corner.

The stronger cross-coupling slowed the ring by about a quarter, and band 0 at
ss and 1.5 V fell to 677 MHz. The starving devices were widened from 10 to 15
times their bias diodes, which gave 842 MHz. Band 15 at ff and 0.3 V then read
496 MHz against its limit of 500 MHz, which led to the change described in
"Top bands stopped overlapping at ss".
