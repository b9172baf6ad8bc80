Pump delivered net charge in lock
=================================

A transient run of the pump behind the PFD, with ref and fb edges together
and vc held at vdd/2, gave a net charge of -2.1 fC into vc each reference
cycle at the typical corner with steering switches of 20/0.15 (p) and
10/0.15 (n). The design budget allows 0.4 fC.

Half-size dummy switches on vc changed the result by only 0.1 fC, so the
charge was not the switches' gate coupling but the different turn-on and
turn-off of the p and n paths over a pulse of about 140 ps.

The p switch was narrowed to 10/0.15 and the n switch widened to 22/0.15.
In the last of 19 cycles the net charge is 0.33 fC at the typical corner,
0.38 fC at the slow corner and -0.08 fC at the fast corner. Runs of
different length gave results up to 0.5 fC apart for the same cycle, so
these figures carry about that much numerical error, and they hold at
vc = vdd/2 only.
