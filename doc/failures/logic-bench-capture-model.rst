Synchroniser model of the logic bench
=====================================

The testbench replaces the two-flop synchroniser with a model whose first
stage captures a random level when its input moved within 50 ps before the
clock edge. In its first runs the model did not do that in either simulator.

Under Icarus the model's file had no timescale, so it measured time in
seconds, every capture was taken as inside the aperture, and the first count
of the band search timed out. Under Verilator the block that recorded the
time of each input change, sensitive to the level of the input, was never
run, so no capture was ever randomised. The model now has its own timescale
and records changes on both edges of its input. The aligned-edge case checks
that captures were randomised.

The same runs showed that the behavioural ring, started before the ring
curves were loaded, computed an infinite period, which Verilator ran as a
zero delay until it stopped with a convergence error. The ring now waits for
the curves.
