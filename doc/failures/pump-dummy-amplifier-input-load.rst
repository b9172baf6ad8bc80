Pump dummy amplifier loaded vc with its input pairs
===================================================

To raise the gain of the dummy amplifier, its input pairs were made 80/4
(n) and 160/4 (p). A development run at the slow corner then gave smaller
net charges at zero offset, but with UP alone for 1 ns at 0.9 V only 8 uA
reached vc, while the UP switch carried 38.5 uA.

The input gates hold about 1000 um2 of gate on vc. The tails follow vc only
as fast as their 10 uA allow, so over a pulse that gate area acts as
several picofarads beside the filter's 0.6 pF of C2, and it took most of
the pulse's charge. It would also have moved the third pole of the loop.

The input pairs are back to 20/1 (n) and 40/1 (p). The gain was raised
instead by l = 2 mirror loads, and the n pair sits in a p-well tied to its
tail, so its gate sees no body capacitance.
