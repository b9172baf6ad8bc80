Loop deck ran its transient twice
=================================

The closed-loop deck has .meas lines and a .control block that runs the
transient and writes the record. In batch mode ngspice ran the .tran a second
time after the control block to evaluate the .meas lines, so a 96 s run took
213 s.

The control block now ends with quit. The measures are still evaluated after
the first run, and each run is simulated once.
