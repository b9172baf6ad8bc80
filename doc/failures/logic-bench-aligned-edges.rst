Aligned-edge case passed a rising-edge window
=============================================

The first aligned-edge case of the logic bench only asked for lock within
20000 cycles and no loss of lock for 16 windows. A copy of the logic whose
count window was launched on the rising edge of ref passed it in Icarus. The
free-running fb counter makes the running difference telescope, so random
captures beside an fb edge moved it by one at most and never set loss of
lock, and four exact windows in a row came by chance before the limit.

The case now asks for lock within eight windows of the loop closing and for a
running difference that does not move at all for 16 windows. The rising-edge
copy fails both checks in Icarus and in Verilator, and the logic passes them.
