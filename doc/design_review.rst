Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each finding below was shown with a concrete failing case, and the plan was fixed as the table says. A second reading of the plan against the specification added R1 to R3. The last column names the test or run that covers each finding, and says plainly where that test is not built yet.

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
     - A logic-bench case with Kvco proportional to frequency (trims at N = 5 and N = 8 within one step) and the model rows over N = 5 to 8. Neither is built yet; both are listed in signoff/pending.
   * - DR2
     - The band bank had no margin at the corners. A typical span of 385 to 1040 MHz moved by 30% misses 800 MHz at ss and 500 MHz at ff.
     - serious
     - A typical span of about 340 to 1200 MHz with MIM and bias spread budgeted, and a divider that counts up to 1.1 times its corner's top band.
     - The vco bench rows range_low, range_high and band_overlap at tt, ss and ff (built). The crossing runs are not built yet.
   * - DR3
     - The bandwidth sat off the window's centre, and a square-law starving gate made the local Kvco 0.38 to 1.63 of the calibration's chord, which a model fed only the chord would hide.
     - serious
     - The calibration targets 4.24 MHz over 2048-cycle counts, and the ring's starving is degenerated so that the local slope stays within 15% of the chord. The vco bench prints every band's f(vc).
     - The vco bench's f(vc) table (built). The model rows and a circuit fault that curves the tuning and must move bw_min_mhz are not built yet.
   * - DR4
     - The static phase error budget assumed 50 uA, but the calibration can set Icp near 33 uA at ss, which turns the charge and leakage terms into 34 to 41 ps.
     - serious
     - The budget is taken at the lowest calibrated Icp, with net switch charge under 0.4 fC and leakage into vc under 25 nA at 125 C.
     - static_phase_error at every corner from the loop bench, and leak_na of the pump bench at ss (both built).
   * - DR5
     - The loop's preset frequency error broke the model agreement. Each 0.1% of initial frequency error adds about 44 ps of phase transient that a pure phase step lacks.
     - serious
     - The loop measures its own free-running frequency for ten cycles with enable low, the model starts from the same phase and frequency offsets, and every ring bench instantiates bowfin_clockgen with the loop's loads.
     - The loop bench prints its initial offset (built). model_agreement and the known-answer test of the agreement measure are not built yet.
   * - DR6
     - The static phase error was averaged over an unsettled tail. The slowest closed-loop pole carries about a fifth of the step, so a window that starts when the error first stays within 50 ps still holds about 22 ps of transient.
     - serious
     - The loop runs for about five of that pole's time constants plus 20 cycles, and the measurement refuses a window whose first and last ten cycles differ in mean by more than 1 ps.
     - The unit test on a synthetic record (10 ps plus a decaying -211 ps tail of 362 ns), refused when cut at 884 ns and 10 ps within 1 ps at 2.5 us (built, in the measurement tests).
   * - DR7
     - The lock detector passed a loop that slipped 0.5% and flagged the forced calibration voltages as loss of lock, so a restart repeated for ever.
     - serious
     - A running difference over 256-cycle windows, lock when it holds still for four windows, loss of lock on a move of two, armed only after the first lock.
     - Logic-bench cases with the ring railed 0.5% and 2% off, an N override in lock and a start-up with restart enabled. Not built yet.
   * - DR8
     - The ring could latch at power-up with alternate stages high and low, when the cross-coupling is weaker than about 0.15 of the main inverter.
     - moderate
     - The cross-coupling makes the latched state unstable.
     - Ring start-up benches from the latched pattern and from vdd ramps of 10 ns and 10 us at bands 0 and 15, and the bias start-up bench at every corner, in the test command (built).
   * - DR9
     - On cal_fail the plan left trim at its reset value, the furthest choice when the computed trim overflows, and a 5-bit range left little headroom at ss.
     - moderate
     - A 6-bit trim from 20 to 99 uA, and a computed trim outside the range is clamped to 0 or 63 with cal_fail set.
     - The 6-bit trim is in bowfin_pump (built). The logic-bench cases with computed trims of 64 and -1 are not built yet.
   * - DR10
     - The transistor loop could exceed 30 minutes a corner at 200 steps a cycle.
     - moderate
     - The loop runs at 50 steps a cycle, prints ngspice's CPU time and time points, and a corner over 30 minutes moves to the behavioural settling run plus ten transistor cycles.
     - The CPU time and time points printed by every loop run (built), and the behavioural loop deck kept as the fallback.
   * - R1
     - The spur figure was computed from the vc ripple alone. The ring is also driven by ibias from the bias that feeds the switching pump, and divider kickback on tap 0 repeats every N cycles. A -35 dBc spur at 100 MHz needs only 3.6 MHz of peak deviation, about 1 mV on a mirror gate, while the vc formula can read -45 dBc.
     - serious
     - spur_dbc is taken from the rising-edge times of a buffered phase in the same transistor run, as the 100 MHz component of their phase over whole reference cycles. The vc figure is printed as spur_vc_dbc, a diagnostic.
     - The loop bench's spur_dbc and the known-answer tests of the edge spur measure (built).
   * - R2
     - The fb counter, its window synchroniser and its done flag are all clocked by fb. If the ring or divider stops while locked, done never arrives, lock stays shown and no restart happens, and a band search with a stopped fb waits for ever.
     - serious
     - A timeout in the ref domain: a missing done clears lock and sets loss of lock in lock, and ends search or calibration with cal_fail.
     - The rule is in the logic's description (Control logic, Rules for the crossings), and a stopped-fb case in the logic bench. Not built yet.
   * - R3
     - In lock, fb and ref edges coincide, so a count window launched by ref reaches the fb-domain synchroniser at a fixed offset that can fall in its setup or hold window. The running difference then alternates between D and D + 1 and lock is never declared.
     - moderate
     - The count window is launched from the falling edge of ref, half a period from the fb edge in lock.
     - The rule is in the logic's description, and a bench case with jittered, aligned edges and randomised synchroniser capture. Not built yet.
