Control logic
=============

The control logic is not built yet. This page holds the rules that its RTL, its self-checking bench and its flow script must follow, so that findings made against the plan are not lost. The items are listed in signoff/pending.

Function
--------

The logic runs on ref and drives enable, force, vsel, band, trim and nsel of bowfin_pll. After reset the sequencer waits 10 us for the bias, searches the band with enable low and force high, runs the gain calibration, then releases force with vset at 0.5 vdd and raises enable. The band search forces vc to 0.5 vdd and finds, by successive approximation over the four band bits, the band whose fb count over 256 reference cycles is nearest to 256, then compares the neighbour. The gain calibration forces vc to 0.35 vdd and then 0.65 vdd, counts fb over 2048 reference cycles at each, and sets (16 + trim) proportional to 1 / (count difference). N does not enter the formula, because the counts are of fb. A computed trim outside 0 to 63 is clamped to the end of the range and sets cal_fail.

The lock detector keeps a running difference of fb and ref counts over 256-cycle windows, which is never cleared between windows. Lock is declared when the difference holds still for four windows, and loss of lock is a move of two or more from its value at lock. The detector is armed only after the first lock and is idle during search and calibration.

Rules for the crossings
-----------------------

fb is counted in its own domain, gated by a window synchronised from ref, and the count is handed back through a synchronised done flag.

* The count window is launched from the falling edge of ref. In lock the fb and ref rising edges coincide within a few tens of picoseconds, so a window launched on the rising edge of ref would reach the fb-domain synchroniser at a fixed offset that can sit in the flip-flop's setup or hold window at some corner. The running difference would then alternate between D and D + 1 and lock would never be declared. Launched on the falling edge, the window arrives half a reference period away from the fb edge.
* A timeout in the ref domain guards every count. If done has not returned within the window length plus a margin of a few reference cycles, fb is taken as stopped. In lock this clears lock and sets the sticky loss-of-lock flag (and restarts the sequence when restart is enabled). During band search or calibration it ends the step with cal_fail set. Without it a stopped ring or divider leaves status showing lock, or leaves the search waiting for ever.

Bench cases
-----------

Besides the cases of the design review (DR1, DR7 and DR9), the self-checking bench needs a case where fb stops while locked and one where it never starts during band search, and a case with jittered, aligned ref and fb edges in which the synchroniser's capture is randomised, which must still declare lock.
