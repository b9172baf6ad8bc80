Oscillator bench spent its time on the operating point
======================================================

The vco bench kicks the ring with .ic, and with ph0 at 0 V and ph4 at 1.5 V
every operating point failed dynamic gmin stepping and fell back to true gmin
stepping. That took about 3000 iterations, 40% of each run, and the bench
needed about 30 minutes a corner.

The kick is now 0.75 V and 1.05 V, close enough to the balanced point that the
operating point converges directly, and the ring still starts within the first
nanosecond. A point now takes about 3 s.
