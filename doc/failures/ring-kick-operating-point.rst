Operating point failed with the ring held apart
===============================================

With the 26 kohm bleeder and two fixed copies of ibias in the starving current,
the vco bench stopped converging at ff in band 15. Its .ic held ph0 at 0.75 V
and ph4 at 1.05 V, and for that operating point dynamic gmin stepping, true
gmin stepping and source stepping all failed, after which ngspice fell back to
its transient operating point and had not finished after 15 minutes. The same
deck with the bleeder removed failed in the same way, so the bleeder is not
the cause by itself.

Held apart, the pair drives the other six stages, which regenerate towards a
latched state against the held nodes. That is a driven latch with several
nearby solutions, and the stepping methods lose it. Without the .ic the
solver only has to find the balanced point, where every phase sits at the
same voltage (0.87 V at ff, band 15, vc = 0.3 V). That converges by dynamic
gmin stepping in about half a second and is the same circuit, so the fix
belongs in the bench and the ring is unchanged.

The vco bench now starts from the balanced point and kicks the ring at the
start of each run with a 200 uA, 100 ps current pulse that pulls ph0 down and
ph4 up. At ff in band 15 the fifth rising edge of ph0 then came at 8.85 ns with
a period of 2.18 ns, so the ring runs from the first cycle, and the measured
window still starts after the settling time. The ring runs and the loop deck of
the loop bench use the same kick.
