Divider stuck in a stray Johnson cycle
======================================

The first divider was a plain Johnson counter for even N. Started from a state
outside its main cycle (flop outputs 0100 at N = 8), it ran a second cycle of
the same length in which fb rose three times, and with rst_b held high it
never left it. A ring that starts only after the reset pulse has ended can leave the
counter in such a state.

The feedback now has a third term, not q2 (N = 7, 8) or not q1 (N = 5, 6),
gated by nsel0. It changes nothing on the main cycle and steers every other
state into it, which a check of all 16 start states confirms in logic and a
run from the 0100 state confirms on transistors at N = 6 and 8. The extra nmos
in series lowered the highest working clock at tt from 3.0 to 2.0 GHz, still
above the 1.35 GHz that the band search needs.
