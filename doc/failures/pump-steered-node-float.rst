Pump steered node floated at each switch edge
=============================================

With transmission gates driven straight from up and up_b, a development
run at the slow corner with the dummy node tied to vc by an ideal source
still gave -0.6 to -0.7 fC a cycle from 0.6 to 0.9 V. At every edge the
UP node rose by 15 mV and the DN node fell by 20 mV, and they took over
0.5 ns to recover.

Both gates of a side take the same pair of signals with swapped roles, and
the pair crosses at vdd/2. Near mid-range at the slow corner neither the n
nor the p part of either gate conducts at that crossing, so for part of each
edge the current source had no path and charged the steered node.

Each side now drives its two gates from four local inverters. The n gates
rise fast and fall slowly, and the p gates fall fast and rise slowly, so the
gate that turns on conducts before the other lets go. The first drivers had
a 0.42 um weak side, which held both gates on for about 300 ps after each
pulse and added +1 fC at 1.5 V. With a weak side of 1 um (n) and 2 um (p)
the overlap is about 20 ps, and the development run gave -0.23 to +0.02 fC
from 0.3 to 1.5 V.
