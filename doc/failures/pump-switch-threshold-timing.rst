Pump switches turned on at levels that moved with vc
====================================================

A transient run of the PFD driving the first pump at the slow corner (trim
24, ref and fb together through 50 ohm, vc's node loaded by the filter's R
and C2 with C1's node held) gave a net charge per cycle of -1.9 fC at
vc = 0.3 V and -2.8 fC at 0.6 V after 300 ns, against +0.2 fC at 0.9 V. With
UP alone for 1 ns, UP took about 400 ps to reach 90% of its current at
1.5 V, and DN took 230 ps at 0.3 V.

UP was steered by p switches and DN by n switches. A switch conducts once
its gate passes its steered node by a threshold, and the steered node
follows vc. At 0.3 V the UP node sat at 0.87 V, so the p switch conducted
only while up_b was below about 0.2 V, about 65 ps less of each reset pulse
than the n switch of DN. Near the top of the range the n switch of DN had
the same problem, and in both places the steered node had to move before the
current reached vc. The n switches (22/0.15) also loaded dn and dn_b twice
as much as the p switches loaded up and up_b, so dn reached the pump about
30 ps after up on both edges.

Each switch is now a transmission gate of 4/0.15 (n) and 8/0.15 (p), the
same on both sides, so UP and DN turn on at the same gate levels at every
vc and the PFD sees equal loads. With the dummy node replaced by an ideal
copy of vc in a development run, the remaining charge at the slow corner
was within 0.23 fC from 0.3 to 1.5 V.
