Charge bench stopped on a time step too small
=============================================

The first charge deck drove ref and fb from two pulse sources with equal
edges, with trap and a largest step of 20 ps. At ss it stopped with "Timestep
too small" at a ref edge, 142 ns or 172 ns into the run, with the enable
source named as the trouble node. Moving fb by 20 ps let the same deck finish,
but the short cases, with ref and fb from PWL sources, still stopped at
126.975 ns, the start of a ref edge, at every held vc.

The same deck finished with a largest step of 10 ps or 50 ps, or with reltol
set to 1e-4, so the failure belongs to the step grid landing next to a
breakpoint and not to the circuit. The bench now runs with a largest step of
10 ps, and its step-size check at 5 ps also finishes. A run that stops this
way still fails the bench, because the deck runner reports it.
