Ring power above its budget
===========================

The ring and its taps are budgeted at about 3 mW at 800 MHz. In band 2 at
vc = 0.9 V and tt the schematic ran at 802 MHz and drew 3.72 mW in the ring
(its eight cells and its bias branches) and 0.64 mW in the eight taps, 4.37 mW
in all. The figures are averages of the supply currents over 20 ring cycles
after a 20 ns start, with the ring and the taps on their own supplies.

A ring at 800 MHz charges eight nodes, so 3.7 mW corresponds to about 180 fF
switched at every node in each cycle. That is well above the band bank's 24 fF
in band 2 and the gates that hang on each node, so a large share is the current
that passes through the cross-coupled inverters, at 0.6 of the main ones, while
they fight each edge. This is not yet fixed.
