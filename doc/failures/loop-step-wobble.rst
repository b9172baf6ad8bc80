Loop phase error wobbled at ff from the time step
=================================================

The first transistor loop at ff (schematic, N = 8, 2.3 us) settled near
-30 ps with a wobble of about 1.5 ps near 12 MHz, and its static phase error
was refused because the two halves of the window differed by 1.005 ps.

The same ff loop was run for 1.8 us four times with `signoff sim` from copies
of the project, which differed only in the closed-loop deck's options. The
first run kept the 25 ps maximum step (50 steps a cycle of the 800 MHz output)
and the default reltol of 1e-3. The others halved the maximum step, tightened
reltol to 1e-4, or did both. The phase error at every reference edge was
compared between runs.

=============  =======  =====  ==========  ==========  ========  =========
Step, reltol   Points   CPU s  Offset ppm  Last 20 ps  Final ps  Wobble ps
=============  =======  =====  ==========  ==========  ========  =========
25 ps, 1e-3    121016   359    425         -30.22      -30.26    0.96
12.5 ps, 1e-3  156821   405    2449        -36.47      -35.53    0.02
25 ps, 1e-4    410754   1006   2842        -36.04      -35.03    0.08
12.5 ps, 1e-4  389007   990    2782        -36.05      -35.06    0.07
=============  =======  =====  ==========  ==========  ========  =========

Last 20 is the mean phase error of the last 20 cycles, the wobble is the rms
of the last 60 cycles about a quadratic fit, and the final value is the
constant of a constant plus one exponential fitted to the last microsecond.

The wobble was numerical. Either refinement removed it, and the three refined
runs agreed within 0.5 ps on the last 20 cycles, while the first run sat 6 ps
away from them. No node of the circuit carried it. In the refined runs the
pump's bias nodes (vgp, vgn, vcp, vcn) moved by less than 1 uV over the last
microsecond, and the remaining creep is the loop's slow pole (a fitted time
constant of 420 to 510 ns) pulling vc by 1.3 mV. The coarse step control also
ran the ring about 0.25% slow, so the free-running offset read 425 ppm from a
vc at which the refined runs found the ring 2449 to 2842 ppm fast.

The loop driver's ring runs and closed-loop runs now take a maximum step of
12.5 ps (100 steps a cycle of the output). That cost 13% more CPU time, where
reltol 1e-4 cost 2.8 times as much. Against the run with both refinements the
halved step is 0.4 ps off on the last 20 cycles.
