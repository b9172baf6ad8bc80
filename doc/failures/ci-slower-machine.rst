CI stopped on a slower machine
==============================

A fresh clone of revision f7ee774 run as CI runs it, on a machine of the same
kind about 3.4 times slower (the tt loop deck at 7.97 ms of CPU a time point
against 2.36 ms), ended with SIGNOFF FAIL after 5148 s. make test stopped the
10 us ramp start-up deck at the test's own 420 s limit. signoff stopped the vco
bench at tt after its default 30 minutes a run, and the model, charge and loop
benches after their 20, 30 and 60 minutes. Before that, the project's own limit
of 1800 s on each ngspice run had stopped the model stage inside the loop bench
at every corner, and the loop bench carried on at the reset trim 24 with a run
length of its own guess, so its figures would have been judged as the
calibrated loop's.

Three things caused it. Runs of the project were bounded by clocks sized on a
fast machine. A stage that could not run left a fallback in its place. The
charge and loop benches each measured all 208 points of the ring curves, and
the loop bench the ring's noise benches too, although each needs only its own
band, trim and lock point, so the same curves ran three times at every corner.

No run of the project is bounded by a clock now. ngspice runs to the end of
what its deck simulates, and signoff's bench minutes, set at four times the CPU
measured for each run, are the only wall clock. The loop and charge benches
stop with the stage and its log named when a stage fails, and have no trim or
run length of their own. They find the band, trim and lock point with short
ring runs that follow the logic's band search and calibration (band 2, trim 22
and 0.884 V at tt in the CI run of revision 6cf8d89, the band and trim that the
model bench's curves give there), and the loop bench's model is the pump and
filter benches at that point. .ci/run gives the loop's
configuration the cores that make test and the drawn blocks' configurations
leave, and prints the CPU of every run with the estimate of the whole run on a
machine 3.5 times slower.
