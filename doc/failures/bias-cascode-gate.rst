Bias cascode gate sat near ground
=================================

In the first cut the gate voltage of the output cascodes came from a pfet
diode of w = 0.5 um and l = 4 um fed with the 4 uA of the beta multiplier.
That diode needed 1.7 V of gate drive, so the cascode gate sat at 0.08 V and
the cascodes were fully on. The outputs still held within 0.5% only because
the mirror devices themselves had about 0.5 V across them.

The diode is now w = 2 um and l = 2 um, which puts the cascode gate near
0.46 V at every corner and leaves the mirror devices about 0.2 V of
drain-source voltage with the output at 1.2 V.
