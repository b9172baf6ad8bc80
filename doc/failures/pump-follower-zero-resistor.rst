Pump follower's zero resistor slowed its recovery
=================================================

Where both input pairs of the dummy follower work, its loop crosses at 15 to
25 MHz with little margin. Broken at the feedback gates (development run of the
follower alone on the schematic, 0.3, 0.9 and 1.5 V), the phase margin was 60,
31 and 49 degrees at tt, 56, 34 and 54 at ss, and 60, 26 and 43 at ff.

A 5 kOhm res_high_po (0.69 x 11) in series with the Miller capacitor lifted the
margin at 0.9 V to 55 degrees at tt, 49 at ss and 49 at ff, and the drawing
passed drc and lvs. The pump's own response to 46 uA pulled from the dummy node
for 1 ns (both switches off, vc held) got worse, though: at tt and 0.9 V the
node fell by 8.0 mV instead of 7.0 mV, and 9 ns later it stood 2.6 mV past its
start (32% of the fall) instead of 0.9 mV (12%), in development runs sch6 and
sch7 on the schematic. At ss and 0.9 V what remained grew from 1% to 25%, and
at ff from 22% to 32%.

The Miller capacitor is what ties the output gate to the dummy node and makes
the output stage a 2 mS diode to it within a nanosecond. The resistor loosens
that tie, so the output stage answers later and the slower trim loop does more
of the work. The loop gain's margin does not describe the response to a charge
taken from the node, which is what the steered nodes see at the next edge. The
resistor was left out, and the follower keeps the margins above, with the
overshoot given in the note on the follower's tracking.
