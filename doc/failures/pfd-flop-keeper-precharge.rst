PFD flop held in reset by its own keeper at slow and cold
=========================================================

A weak inverter of l = 1 um was added to hold the flop's precharged node x
while clk is high, where nothing else drives it once fb stalls. At the
slow_cold crossing (ss transistors, 1.71 V, -40 C, high R and C) that inverter
held x low against the precharge pair of two 1 um pfets in series, so neither
flop set in the first 34 ns of the development run and up and dn never
overlapped. tt, ss and ff ran normally.

The low half of the keeper now passes through a minimum nfet gated by clk, so
it holds x low only while clk is high and never fights the precharge. The
high half is a weak pfet that loses to the reset nfet. With fb held high after
its last edge, x of the dn flop stays within 0.3 mV of vss over 60 ns at tt,
ss, ff and slow_cold.
