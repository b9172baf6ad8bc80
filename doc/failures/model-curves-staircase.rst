Model's ring curves read low on a vc staircase
==============================================

The first ring-curve bench of the model stepped vc from 0.3 to 1.5 V in one
transient a band, each level lasting 3 ns and four periods. At ss its bands 9
to 15 read up to 1.2% below the vco bench in the middle of the range, and a
150 ns run at band 12 and 0.8 V settled at 271.08 MHz, against 268.3 MHz from
the staircase and 270.86 MHz from the vco bench. The ring's starving bias
(vbp and vbn with their 0.8 pF decoupling) takes tens of nanoseconds to follow
a step of vc, far longer than a level.

The bench now solves an operating point at every vc and reads two periods
1 ns plus two periods after the start, as the vco bench does. At ss it agrees
with the vco bench within 0.04% at every point.
