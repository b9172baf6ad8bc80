Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each finding below was shown with a concrete failing case, and the plan was fixed as the table says. A second reading of the plan against the specification added R1 to R3. After the first transistor loop, its waveforms and short runs of the PFD and pump were read (R4 to R6), and the revised plan was reviewed again with the measured figures (DR11 to DR17). A review of the drawn pump and the CI runs added DR18 to DR22, a run of CI on a slower machine added R7, and runs of the drawn pump driven by the PFD added R8 and R9. A review of the loop on the drawn pump, of the pump at a held vc and of CI's time added DR23 to DR31, a review after the held charge case added DR32 to DR40, and a review after the flow, the datasheet and the model on the loop as built added DR41 to DR46. The last column names the test or run that covers each finding, and says plainly where that test is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 28 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The gain calibration counted N twice. The fb count already carries 1/N, so (16 + trim) proportional to N over the count difference made the loop gain grow with N, and at tt and N = 5 the bandwidth fell to about 2.5 MHz with no cal_fail.
     - serious
     - (16 + trim) is proportional to 1 / (count difference), and the model uses the logic's own arithmetic.
     - The logic bench's case gain_n5_n8 (trims at N = 5 and N = 8 within one step, with Kvco proportional to frequency), the logic fault calibration_counts_n_twice, which that bench catches, and the model rows bandwidth_low, bandwidth_high and peaking over N = 5 to 8 (all built).
   * - DR2
     - The band bank had no margin at the corners. A typical span of 385 to 1040 MHz moved by 30% misses 800 MHz at ss and 500 MHz at ff.
     - serious
     - A typical span of about 340 to 1200 MHz with MIM and bias spread budgeted, and a divider that counts up to 1.1 times its corner's top band.
     - The vco bench rows range_low, range_high and band_overlap at tt, ss and ff, and the crossing runs of make crossings, recorded in the Crossings document (built). The logic's fb counter is timed at 1.1 times the top band at ff over N = 5 (2.96 ns) at the flow's slow and fast corners, by the flow bench's rows setup_slack and hold_slack (built, flow run of revision b2764bf).
   * - DR3
     - The bandwidth sat off the window's centre, and a square-law starving gate made the local Kvco 0.38 to 1.63 of the calibration's chord, which a model fed only the chord would hide.
     - serious
     - The calibration targets 4.24 MHz over 2048-cycle counts, and the ring's starving is degenerated so that the local slope stays within 15% of the chord. The model bench measures every band's f(vc) in 0.1 V steps.
     - The model bench's ring curves and the model rows judged at the local slope of each lock point (built). Shorting the native branch's degeneration moved bw_max_mhz at ff past 6 MHz on a patched copy, but as a CI fault it reran the model bench at every corner (DR46).
   * - DR4
     - The static phase error budget assumed 50 uA, but the calibration can set Icp near 33 uA at ss, which turns the charge and leakage terms into 34 to 41 ps.
     - serious
     - The budget is taken at the lowest calibrated Icp, with net switch charge under 0.4 fC and leakage into vc under 25 nA at 125 C.
     - static_phase_error at every corner from the loop bench, and leak_na of the pump bench at ss (both built).
   * - DR5
     - The loop's preset frequency error broke the model agreement. Each 0.1% of initial frequency error adds about 44 ps of phase transient that a pure phase step lacks.
     - serious
     - The loop measures its own free-running frequency for ten cycles with enable low, the model starts from the same phase and frequency offsets, and every ring bench instantiates bowfin_clockgen with the loop's loads.
     - The loop bench prints its initial offset and agreement_pct, from the model started on the same phase and frequency offsets, and the agreement measure has known-answer tests with and without a frequency offset (built).
   * - DR6
     - The static phase error was averaged over an unsettled tail. The slowest closed-loop pole carries about a fifth of the step, so a window that starts when the error first stays within 50 ps still holds about 22 ps of transient.
     - serious
     - The loop runs for about five of that pole's time constants plus 20 cycles, and the measurement refuses a window whose first and last ten cycles differ in mean by more than 1 ps.
     - The unit test on a synthetic record (10 ps plus a decaying -211 ps tail of 362 ns), refused when cut at 884 ns and 10 ps within 1 ps at 2.5 us (built, in the measurement tests).
   * - DR7
     - The lock detector passed a loop that slipped 0.5% and flagged the forced calibration voltages as loss of lock, so a restart repeated for ever.
     - serious
     - A running difference over 256-cycle windows, lock when it holds still for four windows, loss of lock on a move of two, armed only after the first lock.
     - The logic bench's cases startup, railed_half_percent, railed_two_percent, railed_half_percent_closed and n_override (built).
   * - DR8
     - The ring could latch at power-up with alternate stages high and low, when the cross-coupling is weaker than about 0.15 of the main inverter.
     - moderate
     - The cross-coupling makes the latched state unstable.
     - Ring start-up benches from the latched pattern and from vdd ramps of 10 ns and 10 us at bands 0 and 15, and the bias start-up bench at every corner, in the test command (built).
   * - DR9
     - On cal_fail the plan left trim at its reset value, the furthest choice when the computed trim overflows, and a 5-bit range left little headroom at ss.
     - moderate
     - A 6-bit trim from 20 to 99 uA, and a computed trim outside the range is clamped to 0 or 63 with cal_fail set.
     - The 6-bit trim in bowfin_pump, and the logic bench's cases trim_over and trim_under (built).
   * - DR10
     - The transistor loop could exceed 30 minutes a corner at 200 steps a cycle.
     - moderate
     - The loop runs at 50 steps a cycle, prints ngspice's CPU time and time points, and a corner over 30 minutes moves to the behavioural settling run plus ten transistor cycles.
     - The CPU time and time points printed by every loop run (built). The split (built): a corner whose whole loop would pass 30 minutes of CPU on a machine 2.2 times slower than the README's, or 4 us, takes the settling run with the behavioural ring and divider and the cycles on transistors, and ``make loop-whole`` runs the whole loop.
   * - R1
     - The spur figure was computed from the vc ripple alone. The ring is also driven by ibias from the bias that feeds the switching pump, and divider kickback on tap 0 repeats every N cycles. A -35 dBc spur at 100 MHz needs only 3.6 MHz of peak deviation, about 1 mV on a mirror gate, while the vc formula can read -45 dBc.
     - serious
     - spur_dbc is taken from the rising-edge times of a buffered phase in the same transistor run, as the 100 MHz component of their phase over whole reference cycles. The vc figure is printed as spur_vc_dbc, a diagnostic.
     - The loop bench's spur_dbc and the known-answer tests of the edge spur measure (built).
   * - R2
     - The fb counter, its window synchroniser and its done flag are all clocked by fb. If the ring or divider stops while locked, done never arrives, lock stays shown and no restart happens, and a band search with a stopped fb waits for ever.
     - serious
     - A timeout in the ref domain: a missing done clears lock and sets loss of lock in lock, and ends search or calibration with cal_fail.
     - The ref-domain timeout of the logic and the logic bench's cases fb_stops_locked and fb_never_starts (built).
   * - R3
     - In lock, fb and ref edges coincide, so a count window launched by ref reaches the fb-domain synchroniser at a fixed offset that can fall in its setup or hold window. The running difference then alternates between D and D + 1 and lock is never declared.
     - moderate
     - The count window is launched from the falling edge of ref, half a period from the fb edge in lock.
     - The count window launched on the falling edge of ref, and the logic bench's case aligned_edges with randomised synchroniser capture (built). A copy with the window launched on the rising edge fails that case. In the flow's SDC every path between ref and fb keeps a bound of one fb period rather than being cut, and the snapshot bus crosses from flip-flop to flip-flop, held by the flow bench's rows setup_slack and flow_constraints (built, flow run of revision b2764bf).
   * - DR11
     - The charge bench did not measure what the loop sees. With vc held by a source the net charge was still creeping after 300 ns, read +0.41 fC at tt and 0.9 V while the loop settled near 1.17 fC, ignored the charge shared with the loop's small C2, and ran at a trim the loop does not use.
     - serious
     - The charge bench loads the pump with the filter's R and C2 with C1's node held, runs at the loop's trim, and fits the final charge of a long case at the lock point over five of the pump's time constants.
     - The charge bench's rows charge_final, charge_over_vc and charge_settling at every corner, and the loop bench's charge_agreement row (settled static phase error times Icp against the long case's final charge, within 20%).
   * - DR12
     - The pump's start-up charge of 8 to 11 fC a cycle acted as a 200 to 300 ps offset at the PFD that a linear model lacks, worth 20% of the step in the model agreement at tt.
     - serious
     - The start-up excess charge is held to 2 fC, and the model takes the pump's final net charge as a charge offset at the PFD.
     - The charge bench's charge_startup row and model_agreement at every corner.
   * - DR13
     - Lengthening the reset pulse to cover a slow switch broke the budgets. The UP switch turned on in 475 ps at 1.3 V at ss, and a 570 ps pulse pushes the static phase error to 31 ps and the pump's jitter share past its budget.
     - serious
     - Each switch turns on within 150 ps at every corner over vc 0.3 to 1.5 V, and the reset pulse lies between the slower turn-on and 250 ps.
     - The charge bench's rows switch_turn_on, reset_pulse_length and reset_pulse_margin at every corner.
   * - DR14
     - A run length taken from the model's slowest pole missed a pump tail of 1.2 us, the halves test bounds the tail's slope and not its size, and a 6 us cap passed the CPU limit.
     - serious
     - The run lasts five times the larger of the model's slowest time constant and the pump's fitted one, plus 20 cycles, at most 4 us. The window is also refused when a constant plus one exponential fitted to the last microsecond leaves more than 1 ps to go.
     - The loop bench's printed run_us, tau_model_us, tau_pump_ns, CPU time and time points, and the measurement tests (a record with a 1.2 us tail is refused).
   * - DR15
     - Started in lock from rest, the pump's start-up charge over ten transistor cycles outweighs a small phase offset, so the split's short transistor run could not show the sign of the correction.
     - serious
     - The split's ten transistor cycles start from the node voltages at the end of the behavioural run, with the pump already switching.
     - The split's cycles on transistors start from the settling run's node voltages, with the ring, its bias and divider prepared at the settled vc and cut where fb's next edge falls as in the settling run, and run twice: as the settling run left the reference, and with every reference edge 0.5 ns later. The rows split_count and split_correction hold the count of output edges in each fb period and the share of the step removed in ten cycles (built).
   * - DR16
     - During band search at ss the done flag's round trip takes 8 to 11 reference cycles, so a short timeout would end every ss search with cal_fail.
     - moderate
     - The timeout exceeds the done round trip at the slowest fb that band search can see (the lowest band at ss, N = 8) with margin.
     - The logic bench's case slow_fb_search, with fb below the slowest search frequency (built).
   * - DR17
     - Some budget figures were stale (ring and taps power, the third pole's spacing, the calibrated Icp), and settling 100 pF of bias gate within 200 ns needs about 25 times the first cut's gm.
     - moderate
     - The budgets carry the measured figures and the pump's mirrors shrink rather than burn current.
     - The charge bench's settling row and the pump bench's rows at every corner.
   * - DR18
     - The follower budget counted one steered node and left out the pump's own mismatch. Both steered nodes draw charge from vc with the same sign each locked cycle, so with the drawn pump's 1.38% at ss a 150 uS follower stands 4.5 mV off on the current difference alone, about 35 ps of static phase error with the first drawing's 382 fF.
     - serious
     - The relation uses both nodes and the current difference, and the follower gets an output transconductance near 1.7 mS at ss.
     - charge_final and charge_over_vc on the extraction at every corner (built). The follower now has loop gain (a folded cascode into a class A output, 5 pF of hold capacitance), and both rows are pending with their figures.
   * - DR19
     - The slope relation gave about half the error and missed the hold capacitor's droop: with fb 20 ps late the later side switches after the dummy node has moved by Icp x 20 ps / Cd, and the error is about -26% at G = 150 uS.
     - serious
     - The whole relation is stated and Cd is sized with G.
     - charge_slope on the extraction at every corner (built, pending). The relation still misses vc's own step on C2 during the offset, which takes (Cs_up + Cs_dn) over about 1 pF of the charge (failure note "Pump charge gain short by the steered nodes' share of vc's step").
   * - DR20
     - The drawn UP path turned on in 245.7 ps at tt and 1.2 V with doubled PFD output inverters, and in 921 ps with tripled ones, in the 1 ns offset cycles where the reset pulse plays no part.
     - serious
     - The UP switch's gate drive is separated from the recovery of its source through upx and the n-well, and each switch turns on within 150 ps on the extraction before the PFD is sized.
     - switch_turn_on on the extraction at every corner, read against each path's DC current (built, pending). The cause was the dummy node's standing error (failure note "Extracted pump switches later than the reset pulse").
   * - DR21
     - A reset pulse set by gate delays is 1.71 times longer at ss than at ff while the turn-on follows Icp, so at fast_high_rc the turn-on was 129 ps against a 117 ps pulse.
     - moderate
     - The reset delay is biased from iref or otherwise follows Icp, and the charge bench's short cases at the four crossings are part of the PFD's proof.
     - make crossings on the extraction, recorded in the Crossings document. The PFD's reset now runs through res_high_po delays sensed at the pump's pins, about a quarter of the pulse (failure note "PFD reset pulse follows its gates more than R"), and the crossing misses are pending as crossing_charge.
   * - DR22
     - The plan sent a loop over 1.5 times the schematic's CPU to the split, although the specification allows the split only past 30 minutes a corner.
     - moderate
     - 1.5 times is a reported target in CPU per simulated microsecond, and only a corner that would pass 30 minutes or 4 us takes the split, decided before running.
     - The loop bench's printed run length and point budget at every corner, and the choice before running, with unit tests (built): the whole loop takes at least one time point a 12.5 ps step over its run, and where that floor is within a budget of 30 minutes on a machine 2.2 times slower than the README's recorded CPU a point, the open run's time points a simulated microsecond give the expected points. Every corner takes the split at that budget, and the whole loop stays ``make loop-whole``.
   * - R4
     - The pump matched its DC currents within 0.35 to 0.66% but not its switching. With the PFD driving the pump at a held vc, the net charge after 300 ns was +2.2 fC at 0.3 V at ss and +0.79 to +0.90 fC at tt, and the zero-charge offset ran from -14 to +41 ps over vc at ss.
     - serious
     - The pump's switching is mended against the architecture's pump switching budget, with the technique kept.
     - The charge bench's rows charge_final, charge_over_vc and charge_slope at every corner.
   * - R5
     - The pump's bias settled as slowly as the loop. The charge per cycle started near +8 to +11 fC and crept with a time constant of tens of ns to about 1 us, so the loop's phase error crept for microseconds at tt and ss.
     - serious
     - The pump's bias nodes are made fast enough that the net charge settles within 0.05 fC of its final value 200 ns after switching starts.
     - The charge bench's rows charge_settling and charge_startup, and the loop bench's fitted-tail refusal.
   * - R6
     - At ss the PFD's reset pulse (about 200 ps) was shorter than the UP switch's turn-on near the top of the range (475 ps at 1.3 V).
     - serious
     - Faster switches and a reset pulse between the slower turn-on and 250 ps.
     - The charge bench's rows switch_turn_on and reset_pulse_margin at every corner.
   * - R8
     - The turn-on was read against each path's mean current over the 1 ns pulse, so a current that droops or recovers slowly through the pulse moved its own target and passed. At ss and 0.9 V the UP current rose from 40 to 46.5 uA through the pulse with a time constant near 300 ps.
     - serious
     - The turn-on is read against the path's DC current at that vc and trim, and a pulse that never reaches 90% of it counts as its whole length.
     - The charge bench's switch_turn_on, and the measurement tests of a current that steps to 75% of DC and creeps back, and of one that stays there (built).
   * - R9
     - The PFD had no reset delay of its own. Its pulse was its own loop delay, sensed before output drivers sized for about 15 fF, and the drawn pump's 27.5 to 33.9 fF a pin cut it at ff and 1.07 V to runts that peaked at 1.33 V on up and 1.06 V on dn (vdd 1.89 V), which halved the charge gain of a 20 ps offset.
     - serious
     - A reset delay of res_high_po resistors sensed at the pump's pins, after output drivers sized for the measured pin loads, and a row for the swing.
     - The project row reset_pulse_swing (the lower of the up and dn peaks at the pins at zero offset, at least 90% of vdd) at every corner, and its measurement test with a runt pulse (built).
   * - R7
     - On a machine of the same kind about 3.4 times slower, CI ended with SIGNOFF FAIL after 5148 s. The project's own limits (420 s on a start-up deck, 1800 s on each ngspice run) stopped runs that were only slow, the loop bench then went on at the reset trim with a run length of its own guess, and the charge and loop benches repeated the model's 208-point ring curves at every corner.
     - serious
     - No run of the project is bounded by a clock, and signoff's bench minutes are four times the CPU measured for each run. A failed stage stops its bench with the stage and its log named. The charge and loop benches find their band, trim and lock point with short ring runs that follow the logic, and the vco bench runs only the ends of each band. The loop's configuration gets the cores that the other CI stages leave.
     - The tests of the loop bench on a failed stage (test_loop.py), and the CPU table that .ci/run prints with its estimate at 3.5 times the CPU, recorded in the README.
   * - DR23
     - The charge per ps of offset near lock was 1.3 to 1.6 times Icp. At a held vc at ss and 0.9 V the slope was 48.2 uA from -1000 to -100 ps and 49.0 to 49.5 uA beyond +40 ps (Icp 48.6 uA), but 61 to 72 uA from -100 to +40 ps, and the long case's gains at plus and minus 20 ps were 59.6, 63.3 and 80.9 uA against Icp of 45.9, 49.6 and 49.7 uA at tt, ss and ff.
     - serious
     - The PFD's width difference follows the offset within 2 ps from -100 to +100 ps, and the pump's UP and DN paths are alike, with dummies sized and timed to their switches and complements made locally.
     - The charge bench's held case (charge_slope over every 20 ps interval from -100 to +100 ps, and width_err_ps for the PFD's widths at the pins) at the short cases' five vc and the lock point, every corner (built). The slope misses, 53.6 to 94.8% over the corners, and the widths follow the offset within 9.0 to 10.3 ps, not 2 ps; the cause is traced to the steered node's recovery through its switch and the drawing's couplings between signal nets, and the mend is open (pending charge_slope, failure note "Pump charge slope steep near zero offset on the drawn pump").
   * - DR24
     - The model's bandwidth and peaking left out the loop as built. With the ring's measured lag (9.6, 12.7 and 6.9 ns) and the capacitance at vc (1.01, 1.10 and 0.93 pF) the model's loop gain in closed form gives peaking of 1.08, 1.28 and 1.20 dB at N = 8 against rows reading 0.82, 0.64 and 0.97 dB, and 1.56, 2.10 and 1.26 dB with DR23's gain.
     - serious
     - The model bench measures the lag, the capacitance at vc and the gain near lock at each corner and each N's lock point, and the rows are judged on them.
     - The model's rows bandwidth_low, bandwidth_high and peaking on the loop as built at every corner and N (CI run of revision c808c42), and the unit case test_bandwidth_and_peaking_of_a_loop_with_a_lag_pole of tests/test_model.py, whose -3 dB frequency and peaking are worked from the closed-loop polynomials in the test (built). The model's phase step carries the same terms, taken from the loop bench.
   * - DR25
     - The turn-on was read where the steered node keeps part of the current. In the filter's 1 ns cycles the UP current levelled at 82 to 86% of its DC value and the turn-on read 1054 to 1176 ps, while with the pins driven through 50 ohm each switch reached 90% of DC within 37 to 97 ps.
     - moderate
     - switch_turn_on and reset_pulse_margin are read in the held case, against the path's DC current.
     - Those rows on the held case at every corner (built). Read there, the slower switch reaches 90% of its DC current within 113 to 131 ps and the reset pulse's margin is at least 22.4 ps, both met, in development runs of the held case at each corner.
   * - DR26
     - The net charge at zero offset changed sign over vc. At a held vc at ss it was +2.09 fC at 0.3 V, -1.04 fC at 0.9 V and +1.04 fC at 1.5 V, and on the filter up to 1.10, 4.07 and 2.30 fC over vc at tt, ss and ff.
     - serious
     - Alike UP and DN paths, dummies sized and driven at their switches' depth, complements made locally from one pin.
     - charge_final and charge_over_vc at every corner (built, pending) and the crossings (pending crossing_charge).
   * - DR27
     - CI did not fit its 120 minutes. A fresh clone of revision 7ed1064 took 7191 s on a slower machine, with the loop bench at ss at 3467 s of CPU and the faults stage rerunning the whole model bench, about 60% of it every band's tuning curves, at three corners on two cores.
     - serious
     - The model's gain rows come from short ring runs at the points that the model reads, the noise part runs where a row reads it, the transistor loop runs as long as its settling needs, and the CPU table estimates the run at 2.2 times its CPU from signoff's own schedule.
     - The CPU table of .ci/run and its estimate at 2.2 times against 7200 s (built). The CI run of revision 906f48f was over, 10,658 s, with the loop bench at ss alone at 7117 s; the split now serves every corner, and the CI run of revision 1ad4e95 took 3854 s with an estimate of 8377 s at 2.2 times. The CI run of revision cf6c4fa, with the charge bench's held case, took 3388 s with an estimate of 7372 s, and the same decks move the estimate by several hundred seconds from day to day with the machine's speed, so the finding stays open (pending ci_time).
   * - DR28
     - The ring's bias set both its lag and most of the jitter. The starving devices mirror the bias diodes fifteen to one in all eight stages, so 3 to 5 pF sits on each diode's gate (the 7 to 13 ns lag), and the diodes' noise gives 11.3, 8.8 and 10.4 ps of the 11.4, 9.0 and 10.5 ps estimate at tt, ss and ff.
     - moderate
     - The fixed starving current through a mirror filtered far below the loop's bandwidth and the tuning current through a fast path, for a lag of at most 3 ns and a jitter estimate at ss of at most 4 ps.
     - The loop bench's lag run and the model bench's jitter by source. Not built yet (pending review_ring_bias).
   * - DR29
     - The bandwidth budget did not fit the loop as built. With the lag and capacitance alone the loop sits at 4.47 to 5.04 MHz at N = 8, and the budget left out the pump's gain near lock and the spread over corners of the lag, the capacitance and the steered nodes' share, which bring the worst-case sum to 37% against the window's 41%.
     - serious
     - The budget holds both terms, and the calibration's constant centres the loop as built on 4.24 MHz at tt.
     - The model's rows over N = 5 to 8 at every corner with the budget's measured terms printed against the spread (bw_error_nN_pct, bw_spread_pct and budget_*_pct, CI run of revision c808c42, built). The constant centres the spread over the corners and N, because the pump's gain near lock is outside its 10%, and tt at N = 8 sits below 4.24 MHz (pending review_bandwidth_budget).
   * - DR30
     - The gain near lock was read at zero offset and at N = 8 alone, although the loop settles where the net charge is zero (6.7 to 18.5 ps from zero) and the lock points of N = 5 to 7 lie at other bands and vc.
     - moderate
     - The gain near lock is the slope over plus and minus 20 ps around the zero-charge offset, on the filter, at each N's lock point.
     - The model bench's gain_nN_ua and zero_offset_nN_ps at every N and corner, from a sweep of fb offsets on the filter at each lock point (CI run of revision c808c42, built). The gains lie at 0.98 to 1.71 times Icp, so the scatter itself is open with the pump's slope (pending charge_slope and review_bandwidth_budget).
   * - DR31
     - The slope row on the filter failed a perfect switch. The steered node keeps Cs / (C_vc + Cs) of every one-sided pulse, 14 to 18% with the drawn pump, and the share differs between UP and DN (Cs_up 144 to 217 fF, Cs_dn 71 to 134 fF).
     - serious
     - The switching slope is judged at a held vc, the filter's share is carried once by the model and the calibration, and the UP and DN gains on the filter are held within 5% of each other.
     - charge_slope on the held case and the project row charge_gain_balance on the short cases (built). The balance misses, since the filter's gains near zero scatter with the slope's excess (pending charge_gain_balance).
   * - DR32
     - The loop as built missed bandwidth and peaking in closed form. With the lag (9.65, 12.69 and 6.93 ns), the capacitance at vc (1.01, 1.10 and 0.93 pF) and the gain near lock (59.6, 63.3 and 80.9 uA against Icp of 45.9, 49.6 and 49.7 uA), the model's own loop gain at N = 8 gives 6.35, 5.44 and 7.57 MHz and 1.56, 2.10 and 1.26 dB at tt, ss and ff, and over N = 5 to 8 up to 8.38 MHz and 2.67 dB (ss, N = 6), while CI prints 3.53 to 4.37 MHz and 0.63 to 0.96 dB as met.
     - serious
     - The model carries the three measured terms, and the filter is re-sized around them with the measured total at vc as its C2 and the lag as a fourth pole.
     - The model's rows at every corner and N on the loop as built (CI run of revision c808c42), with the filter re-sized to 10 kohm and 48 pF and CAL_NUMERATOR at 12200 (failure note "Bandwidth and peaking missed on the loop as built"), and make loop-whole at tt, ss and ff at revision c808c42 (built).
   * - DR33
     - Under the split no bench measured the ring's lag. The settling run's behavioural ring has none, and the loop bench's lag run runs only when the loop runs whole, so the split's model agreement passes a lag of zero.
     - serious
     - The loop bench's lag run runs under the split too, and the model bench measures its own.
     - ring_tau_ns printed by the loop bench at every corner under the split, whose settling run's behavioural ring follows that lag, and ring_tau_nN_ns printed by the model bench at every N (CI run of revision c808c42, built).
   * - DR34
     - The drawn pump coupled its UP and DN paths: dn to up_b 12.0 fF, dn_gn to up_gnb 4.3 fF, dn_gnb to up 4.0 fF, dnx to upx 4.1 fF, and vc to the dummy node 34.3 fF. Moving the signal couplings to vss in the extraction cut the held slope error at ss and 0.9 V from 53.6 to 23.4%.
     - serious
     - UP and DN signal nets routed apart with a grounded shield or gap, vc kept away from the dummy and follower nodes, and the couplings printed by the pump bench.
     - charge_slope on the held case at every corner (built, pending) and the couplings that every pump bench prints from the extraction (built). The committed drawing still couples the paths by up to 11.98 fF. A redraw met every budget but missed switch_turn_on at ss in development runs of the charge bench, so it is not committed (failure note "Pump paths coupled through the drawing", pending review_pump_couplings).
   * - DR35
     - The schematic pump's slope missed without any coupling, 13.3% at ss, because each steered node dips at its switch's turn-on and recovers through the mid-rail transmission gate in about 200 ps.
     - serious
     - The steered node's dip is held within a tenth of the cascode's saturation margin for 100 ps after turn-on.
     - charge_slope on the schematic pump and on the extraction, and the held case's development runs of the failure notes "Pump mismatch rose at the top trim" and "Pump paths coupled through the drawing". Not met yet (pending charge_slope).
   * - DR36
     - The README's test command could not run on a fresh machine. make test installs nothing, and with the Debian system Python first on PATH .ci/run stopped at pip, which that externally managed Python refuses.
     - serious
     - The test command installs the Debian packages, makes a virtual environment under build/ with requirements.txt and runs every Python command from it, and .ci/run calls it.
     - scripts/setup.sh, which make test, every other make target and .ci/run call, and tests/test_setup.py. Fresh clones of revision 141736d with an empty HOME ran the test command (588 passed) and make loop CORNER=tt with Debian's Python 3.13 first on PATH, and again with a Python 3.12 that had none of requirements.txt (built).
   * - DR37
     - The first wording of the filter's mend gave a negative capacitor, because the measured capacitance at vc is a total that holds C2. Shrinking C2 instead raises the steered nodes' share from 12 to 19% to 18 to 27%, unbalances the UP and DN gains on the filter by 6.7 to 7.4% and grows the static phase error budget to about 30.5 ps.
     - serious
     - The filter is re-sized with the measured total at vc as its C2, by choosing R, C1 and the calibration's constant, and C2's own capacitor is not shrunk.
     - The model's rows, charge_gain_balance and the loop's static phase error at every corner (CI run of revision c808c42). The filter keeps C2's 0.6 pF, and R and C1 were chosen around the measured capacitance at vc and lag (built).
   * - DR38
     - Two of three remedies for the steered node's dip could not work. Its recovery resistance was already far below the cascode's output resistance, and a clamp that stays on shares Icp with the switch, so a 4% difference of on-resistance becomes 2% current mismatch.
     - serious
     - The on-resistance times the steered node's capacitance is held under 50 ps at every vc and corner, and a clamp is allowed only if it is off while its switch is on.
     - charge_slope on the held case and the pump's mismatch rows. Not met yet: on the schematic the on-resistance times the steered node's capacitance at ss and 0.9 V is 102 ps on UP and 62 ps on DN (failure note "Pump mismatch rose at the top trim", pending charge_slope).
   * - DR39
     - The first coupling budget was too loose. A coupling C onto the other path's steered node gives a slope error of C x vdd / tau, 8.6 uA for 1 fF at ss and 200 ps, 18% of Icp.
     - serious
     - The couplings onto each steered node sum to at most 0.2 fF, and each coupling between the paths' signal nets is at most 0.5 fF, printed by the pump bench from the extraction.
     - The couplings that every pump bench prints (python3 -m measure couplings, built) and charge_slope on the extraction. The committed drawing misses the budgets, and the redraw that meets them is not committed (pending review_pump_couplings).
   * - DR40
     - CI's time depended on the machine more than on the design. Fresh-clone runs of the same design took 3215 to 3402 s on one machine and 2405 s on another, with estimates of 7372 and 5188 s at 2.2 times.
     - moderate
     - ci_time stays listed as not met with its estimate, and the benches stay bounded by what they simulate.
     - The CPU table that .ci/run prints (built), and the pending row ci_time.
   * - DR41
     - The gain near lock that sets the bandwidth rows did not repeat within their margin. At tt and N = 8 the model bench read 70.9 uA over 20 ps either side of the zero-charge offset, while the loop bench's long case printed 85.3 uA under the same name from 20 ps about zero offset, and the rows were met by 5 to 6% of that gain (tt, N = 5 reaches 6.33 MHz at 1.1 times).
     - serious
     - Until the pump's slope is within 10% of Icp, bandwidth and peaking are judged at both ends of the gain's local spread (the 20 ps intervals within 40 ps of the zero-charge offset, at the lock point and 20 mV either side), the loop bench reads its gain about the zero-charge offset as the model bench does, and the two agree within 10%.
     - The model's rows at every corner and N and make loop-whole at tt, ss and ff. Not built yet (pending review_gain_spread).
   * - DR42
     - The pump was matched only at the current of its reset trim. On the merged extraction at ss its mismatch over vc rose from 0.69% at trim 24 to 1.63% at trim 57 and 1.86% at trim 63, every worst at 1.5 V, and 12 mismatch samples reached 2.30% at trim 57 and 2.53% at trim 63, while the loop runs at trims 39, 57 and 31 at N = 8.
     - serious
     - The pump bench judges mismatch at trims 24 and 63, nominal at every corner and under mismatch with a run at ss and trim 63, and the UP path's headroom is mended so that the mismatch stays within 1% nominal at every trim and corner.
     - pump_mismatch and pump_mismatch_mc in signoff/pump.toml and signoff/bowfin.toml, and a project row for the mismatch run at ss and trim 63. The pump bench judges trim 24 alone so far (pending review_pump_top_trim).
   * - DR43
     - An N change with restart off never relocked. With the control register at its reset value, N = 7 written to a loop locked at N = 8 in band 0 at ss asks for 700 MHz, which band 0 (724.7 MHz at 0.3 V) cannot reach, and nothing restarts.
     - moderate
     - A write that changes N restarts the band search and calibration, whatever restart on loss of lock says.
     - A logic-bench case with restart off that changes N from 8 to 7 in lock on the ss curves and relocks in band 1. Not built yet (pending review_n_change).
   * - DR44
     - A loop calibrated at one temperature lost lock as the die heated. With each corner's lock bands held, the ring at ff slowed by 18.6% in band 7 at 1.5 V from -40 to 125 C, no N kept its target at ff and 125 C, and band 4 at tt topped out at 683 MHz against 700 at 125 C.
     - serious
     - The ring's frequency at a fixed band and vc is held steady over temperature through its bias, and the band's range and the band choice leave room for what remains.
     - A make target that reruns the vco bench on the lock bands at the other temperature ends, recorded with the crossings. Not built yet (pending review_ring_temperature).
   * - DR45
     - The stretch static phase error at ss was printed met from the split (11.19 ps) while the whole transistor loop at ss was still drifting toward 18.1 ps 3.1 us after closing. The ring and divider alone hold their frequency and delay at a held vc, so the cause is an interaction through the loop.
     - moderate
     - The drift is traced with the whole loop at ss run for 6 us beside the ring's free-running frequency at a held vc and the mean current into vc, and the whole loop's figure is printed beside the split's wherever they differ by more than 2 ps.
     - make loop-whole at ss, whose static phase error the README and the datasheet print beside the split's (built). The drift is not traced yet (pending loop_late_drift).
   * - DR46
     - CI's faults stage reran the longest model bench at every corner, because the fault that moves a model row reruns the whole model bench at tt, ss and ff on two workers, which made it CI's critical path.
     - moderate
     - The jitter estimate becomes a bench of its own, and the fault that must move a model row is aimed at a row that a short bench gives at one corner.
     - The circuit fault ring_reference_diode_short fails the jitter row, which reruns the model bench at ss alone, with its noise runs beside its gain part (built). The locked jitter row reads the model bench, so the noise bench of its own is not built (pending noise_bench and ci_time).
   * - DR47
     - At tt, band 4, found at 1.8 V for N = 7, reached only 688.7 of 700 MHz at 1.71 V.
     - serious
     - The ring's frequency at a fixed band and vc is held over the supply.
     - supply_band_margin (pending).

Findings on the drawn pump and bias
-----------------------------------

The pump and the bias are drawn. The pump rows pump_mismatch, pump_mismatch_mc and pump_junction, and the bias row bias_current, are judged on their extractions in signoff/pump.toml and signoff/bias.toml, beside the drc, lvs and pex checks of each block, and the layout fault pump_mirror_tap_on_ground (the n mirror's upper tap strip wired to vss) is caught by lvs. Every bench of signoff/bowfin.toml simulates the merged extractions of both blocks, so the findings of the pump's switching (DR11 to DR13, DR18 to DR21 and R4 to R6, R8 and R9) and DR4 are judged on the drawn pump.
