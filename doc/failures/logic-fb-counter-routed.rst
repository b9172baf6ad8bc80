fb counter too slow on the routed logic at the slow corner
==========================================================

The first run of the stock OpenROAD flow on the logic (a development run at
revision bd1a88e's RTL with the registered divider compare not yet in it,
the flow settings of flow/config.mk and an SDC that differed from today's
only in the bound on the fb-to-ref crossing) routed with no violation but
ended with -0.29 ns of setup slack. The flow's own final report at its slow
corner (ss_100C_1v60 with its nominal extraction) put the worst path in the
fb counter, from bit 1 to bit 5 of its upper 7-bit half: 3.65 ns of arrival
against 3.36 ns required on the 2.96 ns fb period.

The counter had two 7-bit halves with the carry between them registered one
count ahead. A 7-bit increment still mapped to a chain of five half adders
(0.29 ns each at ss_100C_1v60) behind a 0.84 ns clock-to-output, then the
enable's multiplexer and the flip-flop's setup, which is more than one fb
period once the 5% derate is applied.

The counter is now cut into 4-bit segments, and the carry into each segment
is registered one count ahead, formed from the bits below as an AND with
bit 0 low. A copy of the counter beside a plain 14-bit counter in Icarus
agreed over 40000 fb cycles, two wraps of the count. The logic's testbench
passed its 14 cases in both simulators (make rtl at revision b2764bf). The
flow results with the mended counter are in the Control logic document,
section Timing.
