Switch turn-on read against a drooping current
==============================================

The first turn-on ran from the switch's gate crossing vdd/2 to its drain
current reaching 90% of its value at the end of a 1 ns pulse. At ss the UP
current at 0.9 V starts near 41 uA and droops to 31 uA over that pulse, so
the target was met within a few ps and the turn-on read -0.9 to 20 ps at
every vc.

The target is now 90% of the path's mean current over the 1 ns pulse, the
charge gain of the 1 ns offset. The turn-on at ss then reads 22 to 157 ps.
The droop itself is a property of the pump and shows in the slope error.
