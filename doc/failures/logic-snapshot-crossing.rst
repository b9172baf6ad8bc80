Count formed across the fb-to-ref crossing
==========================================

The reference side formed each count as the snapshot less the one before it
in the same cycle as it took the snapshot from the fb domain, so the
crossing's paths ran through a 14-bit subtractor. On the first routed logic
(the development run of the note "fb counter too slow on the routed logic at
the slow corner") the longest of them took 9.23 ns at ss_100C_1v60 in the
flow's own final report, against a bound of 10 ns. Such a crossing can only
be bounded by a whole reference period, and a bound that loose says nothing
about the skew of the bus against its done flag.

The snapshot is now taken straight into a reference flip-flop once done has
passed its synchroniser, and the count is formed from that register a cycle
later. Every path from the fb domain into the reference domain then starts
and ends on a flip-flop, and the SDC bounds them by one fb period. The
logic's testbench passed its 14 cases in both simulators with the extra
cycle (make rtl at revision b2764bf).
