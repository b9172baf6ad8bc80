Pump dummy node stopped short of vc near the top rail
=====================================================

In a transient run at the typical corner with vc held at 1.5 V, the dummy
node rested at 1.22 V instead of 1.5 V. Each UP pulse then had to lift the
steered node by about 0.3 V before its current reached vc, and the UP current
took 1.2 ns to reach 90% of its final value.

The n input pair of the dummy amplifier worked into a diode-connected
regular-threshold p load, whose drop of about 0.7 V left the pair without
drain voltage above a common mode of about 1.3 V. The p input pair was off
there, so neither half of the amplifier was working.

The loads of both halves are now low-threshold devices in weak inversion.
The dummy node then rests 8 mV below vc at 1.5 V, and the turn-on time there
fell to 0.39 ns at the typical corner. It is still longer than the reset
delay of the PFD near the top of the range, because the remaining 8 mV has
to be restored through the switch into the drain of the 1000/1 cascode.
