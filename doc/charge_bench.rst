Charge bench
============

The charge bench measures the net charge that the PFD and pump deliver into vc each reference cycle, as the loop sees it. The real bowfin_pfd drives bowfin_pump, whose reference comes from bowfin_bias at the preset code, into the real bowfin_filter with force low. The filter's C1 node (the internal node zero) is held at the vc of interest by a voltage source through about 2.5 ohm of kit metal 1 (sky130_fd_pr__res_generic_m1, w = 0.5, l = 10), so the pump drives the filter's own R and C2 and everything else that the loop hangs on vc. The pump sees the wire loads of bowfin_pll and the gates of the ring's two tuning devices. ref and fb come from PWL sources through 50 ohm with 50 ps edges, at 100 MHz, and enable rises through 1 kohm at 1 ns, so that the operating point has the pump off. The first ref edge is at 7 ns.

``tclsh scripts/charge.tcl --corner ss`` runs the bench outside signoff, in build/charge/ss/. The charge bench of signoff/bowfin.toml runs the same script as a command bench, and ``signoff sim signoff/bowfin.toml charge --corner ss --out build/signoff-NAME -j 1`` runs one corner of it. Sourced with ``charge_procedures_only`` set, the script is a procedure library, and the loop and model benches run ``charge::long_case FOLDER INCLUDES VDD VC TRIM`` themselves.

Trim and lock point
-------------------

The bench runs at the band, trim and lock point that the loop bench finds, by the same procedure (``find_lock_point`` of scripts/loop.tcl). Short runs of the clock generator with its bias, each a forced vc, follow the logic's band search at half supply, one band at a time as ``python3 -m model band`` asks for it. Two more runs at 0.35 vdd and 0.65 vdd give the calibration counts, and ``python3 -m model calibrate`` turns them into the trim with the logic's integer arithmetic. A secant on vc then finds 800 MHz within 0.1% in that band. No figure of the bench reads the local slope, so its runs either side of the lock point are left out. The runs and their frequencies are listed in lock/points.txt. The bench prints band, trim, cal_fail, vc_lock and lock_cpu_seconds, the CPU time of these runs. They are why the charge bench holds the ring, buffer and divider cells.

Cases
-----

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - Case
     - vc
     - fb offset, one value a reference cycle
   * - Short, on the filter
     - C1's node held at 0.3, 0.6, 0.9, 1.2 and 1.5 V, a deck a vc
     - 10 cycles at zero, 2 at +1 ns, 3 at zero, 2 at -1 ns, 8 at zero, 5 each at +20 and -20 ps, 6 at zero (41 cycles)
   * - Held
     - vc held at the pump's pin at 0.3, 0.6, 0.9, 1.2 and 1.5 V and the lock point, a deck a vc
     - 4 cycles at zero, 2 each at -100, -80, -60, -40, -20, 0, +20, +40, +60, +80 and +100 ps, 3 at +1 ns, 2 at zero, 3 at -1 ns, 2 at zero (36 cycles)
   * - Long, on the filter
     - C1's node held at the lock point
     - 60 cycles at zero from the pump's first switching, then 5 at +20 ps, 3 at zero, 5 at -20 ps and 3 at zero

The held cases need only the lock point and fb's delay, so each vc's held and short case runs beside the others and the long case, each a chain of runs of its own (``spice::beside`` in scripts/spice.tcl), and the bench prints bench_path_cpu_seconds, its CPU less that of the runs that went on beside a longer chain, beside bench_cpu_seconds. Each point of the lock point's ring runs is a deck of its own, and the points of one step run side by side. Under signoff the lock point's runs and the long case are the loop bench's own runs, whose decks are the same, made once for both (the Verification document, section Verification time).

A positive offset means a late fb. Before each case an ac analysis at 1 GHz reads the capacitance of vc from the imaginary part of its admittance at the operating point, and the reference current from the drain current of the pump's reference diode. The same operating point gives the DC current of each path. enable is low there, so the PFD holds UP and DN off and both sources are steered into the dummy node, and the current of each path is read from the switches between the dummy node and upx or dnx. It differs from the pump bench's current at that vc only by the dummy node's standing error across the source's output resistance.

On the filter, the pump drives R and C2 as in the loop, so vc steps during a one-sided pulse and the leading steered node follows that step and keeps Cs / (C_vc + Cs) of its charge (design review DR31). The short cases therefore give the charge at zero offset over vc and the UP and DN gains as the loop sees them, and the held case gives the switching alone. In the held case the filter is left out, and vc is held at the pump's pin by 100 pF of kit mim capacitance (50 units of 30 x 30 um, 1.6 ohm at 1 GHz), which moves by about 0.5 mV in a 1 ns pulse and keeps about 0.3% of the steered nodes' charge, and which is held at the case's vc in the mean through 20 kohm of res_high_po (a time constant of 2 us). A source through kit metal on vc itself, as C1's node is held on the filter, gave the same charges within 0.1 fC over the first ten cycles at ss and 0.9 V, but took five times the CPU, at about ten Newton iterations a time point against under three, whatever the metal's resistance (0.5 ohm to 1 kohm). The long offsets of the held case come after its sweep, since a 1 ns pulse pulls the dummy node by about 10 mV, and it recovers over several cycles.

Definitions
-----------

A cycle runs from half a period before its ref edge to half a period before the next, where the pump has been off longest. The charge of a cycle is the integral of the held source's current over the cycle plus the capacitance of vc times the change of vc between its ends. Positive charge is net UP charge. The trapezoidal integral runs over the simulator's own time points. In a periodic steady state the capacitance term vanishes, and it is needed only while the charge changes from cycle to cycle.

On the filter, the gain of an offset is the charge of the last cycle at that offset less the zero-offset charge there, divided by the offset. The zero-offset charge is drawn straight between the last cycles of the zero-offset runs on either side, which removes a slow drift of the pump. The five cycles at each small offset let the pump's own nodes reach their new steady state, which a single cycle does not. The balance of the UP and DN gains is the largest difference of the gains at equal offsets either way (20 ps and 1 ns), in % of the smaller.

In the held case each run of cycles at one offset is read at its last cycle. The sweep is the chain of adjacent runs from -100 to +100 ps, and the slope of each interval is the difference of the charges of its two runs over the 20 ps between them, against Icp. The up and dn widths are read at the pump's pins, at vdd/2, for the pulse that starts in each cycle, and how their difference follows the offset is printed as its least-squares slope against the offset (width_gain) and as the largest distance of the difference, less its value at zero offset, from the offset itself (width_err_ps).

Icp for the slope and the offset in ps is the nominal value, iref (16 + trim) / 16, with iref from the operating point. The current of each path over a 1 ns pulse on the filter (icp_up_ua and icp_dn_ua) and its DC current (dc_up_ua and dc_dn_ua) are printed too.

The turn-on of a switch runs from its gate (up_b for the UP switch, dn for the DN switch) crossing vdd/2 to the current of the switch to vc (the sum of both halves of its transmission gate) reaching 90% of its path's DC current. It is read in the held case's cycles with a 1 ns offset, because a switch in the reset pulse alone is often turned off before it settles, and because on the filter the leading steered node follows vc's ramp and keeps part of the current whatever the switch does (design review DR25). The target is the DC current and not the mean current over the pulse, because a current that droops or recovers slowly through the pulse would otherwise move its own target and pass. A pulse whose current never reaches the target counts as its whole length, a lower bound that fails the row, and turn_on_unreached counts such switches over the cases. The drain currents are read from the devices, which the bench finds by their nets in the pump's netlist (every transistor between vc and upx, between vc and dnx, between the dummy node and upx or dnx, or between iref and vss). The flat extraction numbers its devices, splits multi-finger devices and may turn drain and source round, and ngspice's drain current of a MOSFET is its channel current in its own direction, so the same sums hold on the schematic and on the extraction.

The reset pulse is the time with both up and dn above vdd/2, read on every cycle of the held case. Its swing is the lower of the peaks of up and dn at the pump's pins, over the zero-offset cycles that end each held case, as a share of vdd. A pulse that the pump's input load cuts to a runt has a length at vdd/2 but may not switch the pump, so the swing is a row of its own.

The long case fits charge = final + A exp(-t / tau) to its zero-offset cycles, with t from the first ref edge, by least squares over tau on a logarithmic grid and a golden-section refinement. When five time constants are longer than the zero-offset cycles, the case is run once more with the number of cycles that five of them need plus 10, at most 1000. A fit that is still too short fails the bench, as does a best tau at the long end of the grid. The grid starts at 0.1 ns, and a tau there means that every cycle after the first already carries the final charge, as at tt with the first pump (tau_ns = 0.103).

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 24 56 20

   * - Figure
     - Meaning
     - Project row
   * - final_fc
     - magnitude of the fitted final charge of the long case (signed as final_signed_fc)
     - charge_final, at most 0.3 fC
   * - worst_fc
     - largest magnitude of the last cycle's charge over the short cases
     - charge_over_vc, at most 0.3 fC
   * - slope_err_pct
     - held case: largest abs(slope / Icp - 1) over the sweep's ten 20 ps intervals from -100 to +100 ps and every vc
     - charge_slope, at most 10%
   * - gain_balance_pct
     - short cases: largest difference of the UP and DN gains at equal offsets either way, % of the smaller, over every vc
     - charge_gain_balance, at most 5%
   * - settle_fc
     - abs(charge - final) of the long case's cycle whose ref edge comes 200 ns after the first
     - charge_settling, at most 0.05 fC
   * - excess_fc
     - magnitude of the sum over the long case's zero-offset cycles of charge - final (signed as excess_signed_fc)
     - charge_startup, at most 2 fC
   * - turn_on_ps
     - held case: slower switch, worst over vc
     - switch_turn_on, at most 150 ps
   * - reset_pulse_ps
     - held case: longest reset pulse over vc
     - reset_pulse_length, at most 250 ps
   * - reset_margin_ps
     - held case: least over vc of the shortest reset pulse less the slower turn-on at that vc
     - reset_pulse_margin, at least 20 ps
   * - reset_swing_pct
     - held case: least over vc of the lower of the up and dn peaks in the closing zero-offset cycles, % of vdd
     - reset_pulse_swing, at least 90%
   * - turn_on_unreached
     - switches and vc whose current never reached 90% of its DC current
     - none
   * - tau_ns, amplitude_fc
     - fitted time constant and amplitude of the long case
     - none
   * - long_icp_ua
     - mean gain of the long case at +20 and -20 ps, which converts the loop's static phase error to charge
     - none
   * - charge_fc_vMMMM, offset_ps_vMMMM
     - last cycle's charge at each vc, and that charge over Icp
     - none
   * - gain_lateNps_ua_vMMMM, gain_earlyNps_ua_vMMMM, gain_balance_pct_vMMMM
     - short cases: gain of each offset at each vc, and the balance of UP and DN there
     - none
   * - width_err_ps, held_zero_fc, held_settle_fc
     - held case: largest distance of the up less dn width from the offset, largest abs(charge) at zero offset, and largest change of the charge between the last two cycles of a run of the sweep, over vc
     - none
   * - held_charge_OFFSET_fc_vMMMM, held_width_OFFSET_ps_vMMMM
     - held case: charge and up less dn width at the pins of each run, OFFSET as zero, lateNps or earlyNps
     - none
   * - held_slope_FROM_TO_ua_vMMMM, held_width_gain_vMMMM
     - held case: slope of each interval of the sweep, and the width difference's slope against the offset
     - none

Settling of the held case
-------------------------

Each small offset of the held case runs two cycles, and the second is read; held_settle_fc prints the largest change between them. In the held records of the CI run of revision cf6c4fa, read by a development script before that figure was built, the two cycles differed by at most 0.125 fC (median 0.007 to 0.022 fC over the vc and corners), against about 1 fC for a 20 ps interval, so a slope within a few percent of Icp will need a third cycle before it is judged to 1%. The held case's time step was not checked at 5 ps.

Steps
-----

Steps are trap with a largest step of 10 ps, so each edge of the PFD and pump is resolved to a few ps. At 20 ps ngspice stopped a short case with a time step too small at a ref edge. The whole bench was run at ss with trim 24 at 10 ps and at 5 ps. The charges of the short cases moved by at most 0.012 fC, the reset pulse by 0.5 ps, the turn-on by less than 0.1 ps and the slope error by 0.2%. The fitted final charge of the long case moved from 0.983 fC to 0.974 fC, the excess from 0.306 fC to 0.290 fC and tau from 55 ns to 52 ns, since the start-up transient at that corner is only 0.05 fC high and its time constant is loosely set.
