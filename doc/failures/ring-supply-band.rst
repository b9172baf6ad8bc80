Band lost when the supply moved
===============================

The band search runs once, at power-up, and the supply may then move slowly
anywhere within 1.71 to 1.89 V. At tt the search at 1.8 V picks band 4 for
N = 7, which puts 700 MHz at vc = 1.14 V. With the supply at 1.71 V the same
band tops out at 688.7 MHz at vc = 1.5 V, so vc rails and lock is lost, and
with restart on loss of lock off (its reset value) the logic never searches
again. Above 1.5 V the ring saturates and the pump's UP current collapses, so
no vc gives 700 MHz.

At a fixed band and vc the ring runs about 6% slower for a 5% lower supply
(band 4 at 1.5 V at tt: 688.7, 736.1 and 778.3 MHz at 1.71, 1.8 and 1.89 V).
ibias follows vdd / R, the ring's bleeder follows vbp, which moves faster than
vdd, and the lightly starved cell itself runs faster on a higher supply. The
search leaves only 2 to 10% between the target and a band's end, less than a
5% supply step takes away. No bench held a band found at one supply while the
supply moved, until the supply bench (row supply_band_margin) did: -6.51,
-6.86 and -4.40% at tt, ss and ff (``make supply`` at a revision that did not land,
whose supply stage and circuits are those of revision ede26d0).

Four mends were tried and none is kept.

#. ibias taken from the bias core's own current (xm3's gate on vp), the ring's
   fixed current from three copies of it, and the bleeder replaced by a
   start-up pull-down that a copy of ibias switches off. The row reached
   +1.82, -2.05 and +10.54% at tt, ss and ff, and the tuning slope rose by
   about 65%, but the jitter estimate at ss rose from 10.63 to 28.56 ps, 28.49
   ps of it from the ring's bias, against at most 12 ps.
#. Deeper starving (15 to 12 times the bias diode), low-threshold inverters,
   narrow band switches and long mirrors. The row reached -0.65, -1.80 and
   +1.77%, and the jitter estimate at ss 15.22 ps.
#. The core's current as in the first, taken through a 220 kohm and 5 pF
   low-pass near 140 kHz to five long copies (5/3 of ibias), with a wider copy
   to the nmos side. A development script that follows the logic's search at
   the three supplies gave +7.78, +2.45 and +17.60% at tt, ss and ff, but the
   jitter estimate at ss (``tclsh scripts/loop.tcl --stage noise``) was 13.46
   ps, 13.14 ps of it from the ring's bias, and the lock point of N = 8 at ss
   moved up to vc = 1.29 V, where the pump's gain near lock was 36.3 uA
   against 85.9 uA at 1.02 V in the committed design. Three further variants,
   one with a wider tuning branch that brought that lock point down to
   1.09 V, missed the row at ss by 0.59 to 4.50% in the same script.
   The script picks the same bands as the supply stage on the committed
   design at ss and gives -6.98% there, against the stage's -6.86%.
#. The third with low-threshold nmos in the ring's inverters, so that at ss
   the starving current and not the inverters sets the period at the top of a
   band, source resistors of the same drop under the diode units and the
   copies, and the copy to the nmos side three times the diode. The search
   then finds the same band at all three supplies for N = 6 to 8 at ss, and
   the supply stage gave +15.40, +8.06 and +23.08% at tt, ss and ff. The noise stage at
   ss gave 9.47 ps. The gain stage met bandwidth and peaking at every corner
   (3.84 to 5.55 MHz, at most 0.96 dB), the vco bench met its rows at every
   corner, and the start-up tests passed. At vc = 1.5 V band 4 at tt moved by
   -2.76% from -40 to 125 C and band 7 at ff by -5.77%, against -11.26 and
   -18.37% for the committed ring in the same development runs of the clock
   generator. At ff, though, the calibration clamped at every N: the count
   differences of 898 to 974 asked for a trim below 0, so trim stayed at 0
   with cal_fail set, and the loop there runs above the calibration's target
   with nothing left to trim. The loop, charge and phases benches and the
   whole transistor loop were not run on it.

The cause stays, so the row stays pending. What remains is the fourth mend
with a tuning slope that the calibration's trim spans at ff, and then the
benches that were not run on it.
