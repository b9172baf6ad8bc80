Charge bench could not find the extracted pump's devices
========================================================

With the drawn pump and bias simulated from their extraction, every run of
the charge bench, the model stage and the loop stopped at its first case with
no such device. The bench read the reference current and the switch currents
by the schematic's instance names (xref, xupon, xuponn, xdnon, xdnonp) inside
xpump. The flat extraction names its devices X0, X1 and so on, splits a
multi-finger device into one device a finger (the reference diode becomes
135 devices) and writes some with drain and source turned round.

The bench now reads the pump's netlist as included and sums the drain
currents of every transistor between iref and vss, between vc and upx, and
between vc and dnx. ngspice gives a MOSFET's drain current as its channel
current in its own direction, whichever terminal the netlist calls the drain
(an n diode written either way round reads +10 uA for 10 uA in), so no sign
is needed. A test runs 20 uA into a diode of two unequal fingers, one written
the other way round, and reads 20 uA back.
