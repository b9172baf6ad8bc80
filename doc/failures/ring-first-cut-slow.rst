Ring ran at a seventh of its target
===================================

The first ring ran at 140 MHz in band 0, where about 1.2 GHz is needed. Its
inverters were at l = 0.3 um with the pfet twice the nfet, and the cross-coupled
inverters were half the main ones. At that length a pfet_01v8 carries about a
third of the current of an nfet of the same width, so the cross-coupled nfet
nearly matched the main pfet and every rising edge had to win against the
latch. The starving devices, at the same size as their bias diodes, also
limited each node to about 100 uA.

The pfets were made three times the nfets, the cross-coupling 0.3 of the main
inverter, the inverters minimum length, and the starving devices ten times
their bias diodes. With those changes band 0 ran from 0.94 to 1.16 GHz at tt.
The cross-coupling and the starving devices grew again later, as described in
"Ring held the latched pattern".
