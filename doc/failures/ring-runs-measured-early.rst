Ring runs measured the frequency too early
==========================================

The first ring runs of the loop bench measured eight cycles from 3 ns after
the start. The loop then ran free 0.48% slow (offset_ppm = -4812 at tt), far
outside the 0.1% to which the secant on vc had brought the ring. The ring
starts at once from its kick, but its starving bias needs about 20 ns to settle
once it runs. The fb periods of the loop run showed the same settling, from
10.028 ns in the first cycle to 10.048 ns.

The ring runs now measure from 20 ns after the start, and the next tt loop run
ran free at -411 ppm.
