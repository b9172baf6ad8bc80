Loop run length from the model's settling refused at tt
=======================================================

The transistor loop's run length was taken from the model's own phase step,
started from the open run's phase and frequency offsets, with the ring's lag,
the capacitance at vc and the pump's final charge. The run lasted until the
modelled error stayed within 1 ps of its final value, plus the microsecond
that the tail fit of the static phase error reads. At ss this gave 2.06 us of
closed loop in place of 3.11 us, and the window was accepted (spe_ps 18.44,
agreement 7.0%, 175,918 time points). At tt it gave 2.96 us in place of
2.31 us, and the window was refused. A constant plus an exponential fitted to
its last microsecond left 2.54 ps to go, with the time constant at the fit's
4 us end, which is how the fit reads a straight drift.

The tt record was cut at several lengths and measured again with the same
measurement.

==============  ==========  =================
Closed loop us  spe_ps      Tail left (ps)
==============  ==========  =================
2.10            13.54       0.014
2.31            13.47       0.022
2.50            13.41       0.009
2.70            refused     1.48
2.96            refused     2.54
==============  ==========  =================

The loop at tt therefore drifts by one to two picoseconds after about 2.5 us,
well after the model's settling, and a longer run is refused where a shorter
one passes. At ss the same cut gave an accepted window at 1.4 us and refused
ones at 1.5 to 1.8 us. The model's settling time does not predict whether
the transistor loop's window is accepted, so it cannot choose the run length
alone.

The run length stays five of the slower of the model's and the pump's time
constants plus the window, whose windows were accepted at every corner. The
late drift at tt is not traced yet and is listed as pending.

KLU was tried on the same deck. On the open run at ss (9,762 time points)
it took 93.5 s against 87.1 s with the default solver, because loading the
devices took 62.8 to 69.3 s of either run and factoring only 8.1 to 10.3 s,
so the transistor runs keep the default solver.

The runs are development runs of the loop bench on the extracted pump and
bias (`tclsh scripts/loop.tcl --corner C`), built on revision 7ed1064.
