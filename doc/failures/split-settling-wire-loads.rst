Split's settling run without the loop's wire loads
===================================================

The first settling runs of the split at ss took the ring and divider from the
behavioural deck (benches/loop_behavioural.sp) and every other block on
transistors, inside the deck's own top, bowfin_model_pll. They settled at a
static phase error of 9.7 to 11.6 ps, against 18.48 ps for the whole
transistor loop of the CI run of revision 906f48f and the 17.8 ps that the
charge bench's long case gives (1.1275 fC over 63.3 uA). charge_agreement read
35 to 46% against 20%.

Runs of the settling deck alone, each 3.215 us at ss from the same lock point
(copies of the bench's own deck with one change each, run outside the project):

========================================================  ==========  ===============
Settling deck                                              spe_ps      CPU s, points
========================================================  ==========  ===============
behavioural top, 12.5 ps largest step                      10.21       819, 318,079
the same, 25 ps                                            9.71        679, 246,268
the same, 50 ps                                            10.09       774, 299,722
fb through bowfin_fb_driver, ring's tuning gates on vc,
clk1 to clk7 held low, 25 ps                               11.59       503, 149,037
the same, 12.5 ps                                          11.19       751, 267,007
the same with the ring's lag of 12.69 ns, 25 ps            11.59       413, 149,017
the same with ibias into the ring's input device, 25 ps    11.59       442, 149,017
========================================================  ==========  ===============

Neither the time step, fb's output stage, the ring's lag nor the load on
ibias moved the error by more than 2 ps. The behavioural deck's top has none
of the wire loads of bowfin_pll, so fb carried no 15 fF of wire and rose in
41.8 ps (10 to 90%) where the whole loop's fb rose in 63.1 ps. The PFD's input
delay follows fb's edge, as the failure note "Charge bench fb sharper than the
loop's" found for the charge bench, and so the settling run set another zero
of phase.

Fix
---

The settling run's top is bowfin_pll itself, wire loads and all, with only
its clock generator's instance swapped for the behavioural one
(``pll_level`` in scripts/loop.tcl). The behavioural clock generator drives
fb through the divider's own output stage, loads vc with the ring's two tuning
gates, as the charge bench does, and sinks ibias into the ring's input device.
Its clk1 to clk7 stay low in the settling run, since nothing in the loop reads
them and the step control spent most of the run's time points on their edges.

The loop bench at ss (``tclsh scripts/loop.tcl --corner ss`` at revision
fda9d2f, on the merged extractions of the pump and bias) then settled at
18.28 ps, with charge_agreement 2.58% and agreement_pct 5.69%, against
18.48 ps, 3.72% and 7.00% for the whole transistor loop of the CI run of
revision 906f48f.

The settling run at 50 steps a cycle of the output (a largest step of 25 ps,
loop run of revision 5bb1f35) took 148,694 time points in place of 266,710
(548 s of CPU, against 871 s for the run of revision fda9d2f, which shared
the machine with make test), but settled at 19.56 ps, with charge_agreement
9.77%: 1.3 ps from the run at 100 steps, more than the 1 ps to which the
window is read. The settling run keeps the loop's 100 steps a cycle.
