Pump mismatch samples exceeded 2%
=================================

With 400/1 p and 150/1 n bottom devices, ten mismatch samples of a
development run of the pump bench (ideal 20 uA reference, typical corner,
seeds 1 to 10) gave UP/DN mismatch from 0.3% to 3.1%.

In weak inversion the current error is the threshold error over n kT/q, about
30 per volt, and the kit's threshold mismatch (5.9 mV um for pfet_01v8 and
3.4 mV um for nfet_01v8, over the square root of the gate area) then gives
about 0.9% a device. Four devices enter the UP/DN difference: the UP and feed
copies of the p mirror and the reference and DN devices of the n mirror.

The bottom devices now have 4000 um2 (p) and 1600 um2 (n) of gate, which puts
each device near 0.25% and the sum near 0.5%. Thirty mismatch samples of the
pump bench at the typical corner now give at most 0.92%.
