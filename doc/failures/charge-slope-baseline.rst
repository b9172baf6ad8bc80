Charge slope read between single cycles
=======================================

The first short cases put each phase offset in two cycles between cycles at
zero offset, right after a 1 ns offset each way, and took the zero-offset
charge as the mean of the cycles on either side. At ss and 0.9 V the gains
came out from -0.03 uA to 62 uA for offsets of 20 and 40 ps, and the
zero-offset charge still moved by up to 2.4 fC a cycle after the 1 ns
offsets, because the pump's own nodes take several cycles to recover.

Each small offset now lasts five cycles, which brings the pump to its new
steady state within about three, eight zero-offset cycles follow the 1 ns
offsets, and the zero-offset charge is drawn straight between the last cycles
of the zero-offset runs either side. The gains at 0.9 V are now 51 to 59 uA,
and the step-size check moves them by less than 0.3%.
