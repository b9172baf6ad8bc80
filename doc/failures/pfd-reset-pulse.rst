PFD reset pulse was three times too long
========================================

The first PFD put two inverters of l = 0.5 um in its reset path. UP and DN
then overlapped for 540 ps at tt and 725 ps at ss, against the 150 ps aimed
at. Without those inverters the overlap was still 220 ps, because the two
minimum nands of the reset drove the reset gates of both flops and took 70 ps
for one edge.

The delay inverters are gone, the reset nand has wider devices, and the flop's
reset and output devices were widened. The overlap at zero phase error is now
151 ps at tt, 200 ps at ss and 117 ps at ff.

That pulse was the loop's own gate delay, sensed before the output drivers, and
the drawn pump's load later cut it to runts at ff. The reset is now sensed at
the pins through a delay of its own, as told in PFD reset loop too deep for a
delay of its own.
