Logic paths too long at the slow library
========================================

The first synthesis of the logic (yosys on sky130_fd_sc_hd, then OpenSTA on
the unplaced netlist with ideal clocks) met timing at tt but not at
ss_100C_1v60. The fb counter's 14-bit increment and its snapshot enable, an
exclusive-or driving 16 flip-flops, took 3.36 ns against a 3.0 ns period,
0.66 ns short. In the reference domain the lock detector added the window's
count, the running difference and its value at lock in one cycle, and the
calibration formed its difference and its dividend in one cycle. Those chains
of ripple adders took up to 16.8 ns against 10 ns.

The fb counter now has two 7-bit halves with the carry registered one count
ahead, and its snapshot enable comes from a flip-flop behind one more
synchroniser stage. The lock detector classifies each window's count first
and keeps only the difference from its value at lock, which is -1, 0 or 1
while lock holds. The calibration takes one cycle each for its difference and
its dividend, and the band search one cycle for its distance. The same check
then gave 0.67 ns of slack on fb and -0.26 ns on ref at ss_100C_1v60. The
remaining miss is the divider's compare driving over 20 unbuffered loads,
which the flow's buffering is left to close.
