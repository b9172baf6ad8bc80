Divider miscounted on slow clock edges
======================================

In the first divider count check the clock source had edges of a fifth of its
period. At 60 MHz (ss) and 100 MHz (ff) that is 2 to 3 ns, and N = 7 and 8
then gave one period a cycle too long or too short. The tap inverter passes a
slow edge on slowly enough that the clocked pmos and nmos of a flop conduct
together for a long time, and a dynamic node loses its state.

The ring never makes edges that slow, so the check now limits the source edge
to 150 ps. With it every N counts right from 40 MHz upward at every corner. A
clock with edges of several nanoseconds must not reach the divider, which
matters for any bench that drives the tap from a slow source.
