Pump p-well current was numerical noise
=======================================

With the p-well to deep n-well junction modelled by
sky130_fd_pr__diode_pw2nd_05v5 at its default series resistance, the current
through the p-well ammeter of the pump bench jumped between -16 and +8 uA from
one sweep point to the next at the slow corner, while the diode itself
carried 10.5 nA. The operating point of the n mirror moved with it.

The kit's subcircuit sets rs_int to 981e-12, a value meant for areas in square
metres. Areas here are in square microns, so the series resistance came out
below a picoohm, and the matrix lost the current balance of the p-well node.

The pump now passes rs_int=981 on the diode instance, which gives the series
resistance that the kit intends (under an ohm for the drawn area). The p-well
current is then smooth and equals the sum of the junction currents of the
well.
