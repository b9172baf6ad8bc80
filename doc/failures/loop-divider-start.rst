Divider counted 2, 3, 3 from the operating point
================================================

The first transistor loop run held rst_b high from the start. The divider's
Johnson counter came out of the operating point in a state outside its normal
cycle and stayed in a loop of its own, with fb periods of 2, 3 and 3 ring
cycles, so fb ran at 267 MHz. Once enable rose the loop drove vc to 0.05 V and
never locked. The same run showed fb's closing edge 2.5 ns away from where the
enable-low run had put it, because the state the counter settled in depended on
the step sequence.

The loop decks now hold rst_b low for the first 10 ns, as the logic does after
reset, so the counter starts from its reset state in every run. A counter that
returns to its cycle from any state would not need the reset.
