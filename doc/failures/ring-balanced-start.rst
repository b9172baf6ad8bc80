Ring waited on numerical noise to start
=======================================

From the operating point the ring rests at its balanced point, with every
phase near 0.77 V. In the ring runs of the loop bench it left that point only
after about 12 ns, on numerical noise, so the first frequency measures failed
and the start time changed with the step sequence.

Every ring and loop deck now sets ph0 low and ph4 high by .ic at the operating
point. That is the pattern of a running ring, so it oscillates from the first
nanosecond.
