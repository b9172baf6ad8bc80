Ring waited on numerical noise to start
=======================================

From the operating point the ring rests at its balanced point, with every
phase near 0.77 V. In the ring runs of the loop bench it left that point only
after about 12 ns, on numerical noise, so the first frequency measures failed
and the start time changed with the step sequence.

The first fix set ph0 low and ph4 high by .ic at the operating point. At ff
(band 4, vc = 0.945 V) that operating point did not converge: gmin and source
stepping failed, and the transient operating point was still running when the
ring run reached its 20 minute time-out. The same deck with .nodeset in place
of .ic converged in 13 s, but on the balanced point.

Every ring and loop deck now starts from the balanced point and pulls ph0 and
ph4 apart with a 200 uA current pulse of 100 ps at the start, as the vco bench
does.
