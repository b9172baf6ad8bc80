Slow supply ramp deck ran too long for CI
=========================================

The start-up deck with a 10 us supply ramp let the truncation error set the
step, up to 1 ns, over the whole ramp. The ring already runs well before the
end of the ramp, so its edges held the step near that of a running ring for
microseconds, and the deck never finished inside the time that CI allows.

Until 200 ns before the end of the ramp the deck now relaxes the truncation
error check (trtol = 1e6) and caps the step at 5 ns, then restores trtol = 7
for the rest of the run. Cycles are only counted after the end of the ramp, and
the 200 ns before it are simulated at full accuracy, so a ring that is stuck at
the end of the ramp is still seen. At tt the third full-swing cycle then came
4.7 ns after the end of the ramp in band 0 and 13.9 ns after it in band 15.

The coarse part is still slow. With the ring running, each step of about 2 ns
needs a hard Newton solve, and the deck took 253 s for both bands, so the
start-up tests take about 7 minutes against a CI budget of 4. Relaxing reltol
to 0.01 with itl4 at 40, or capping the step at 20 ns, did not shorten it.
