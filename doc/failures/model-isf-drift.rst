Ring sensitivity fitted with one period for the whole run
=========================================================

The first extraction of the ring's impulse sensitivity fitted every clk0 edge
of the kick run to one line with one period and a step at each kick. At ss
(band 0 near 800 MHz) it gave shifts that alternated in sign from kick to
kick, about 5 ps for a 2 fC kick, ten times the final figure, and an
integrated jitter estimate of 14.5 ps. The ring had started 15 ns before the
first kick and was still speeding up, from 800.4 MHz 4 ns after the start to
802.6 MHz at 14 ns, so one period could not fit the whole run and the kicks'
steps took up the drift.

Each shift is now fitted from the settled edges on either side of its own kick,
with one period for those two stretches, and the kicks start 40 ns after the
ring does.
