Pump charge gain short by the steered nodes' share of vc's step
===============================================================

With the two-stage follower the dummy node no longer stands off vc, yet the
charge gain of the drawn pump near zero offset stays 15 to 25% under Icp. The
pump's pins were driven through 50 ohm with 50 ps edges, each cycle's pulses
placed as the PFD places them (the leading side first, both ending together
200 ps after the later one), into the filter's R and C2 with C1's node held, on
the merged extraction at tt and trim 22 (development runs new_0.3, new_0.9 and
new_1.5 of revision e4ec8f1, charge read from the switch currents into vc).

.. list-table::
   :header-rows: 1

   * - vc (V)
     - Net charge at zero offset (fC)
     - Gain at +20 ps (uA)
     - Gain at -20 ps (uA)
     - Gain at +40 ps (uA)
   * - 0.3
     - -0.48
     - 34.8
     - 39.5
     - 34.7
   * - 0.9
     - 0.39
     - 45.4
     - 60.6
     - 41.0
   * - 1.5
     - 0.47
     - 42.7
     - 37.4
     - 39.9

Icp is 45.9 uA in these runs. In the charge bench's 1 ns offset cycles on the
same extraction (charge run of revision e4ec8f1 at tt) the charge over the
pulse gave 35.9 uA up and 42.0 uA down at 1.2 V, against DC currents of 45.9
and 46.0 uA.

Cause
-----

vc itself steps during a one-sided pulse. At the time scale of a pulse vc
sees only C2 and what hangs on it, 1.0 pF as the bench reads it at 1 GHz, so
a lead of t moves vc by about Icp t / 1.0 pF before the later switch turns on.
The leading side's steered node follows vc through its switch, charged by its
own source, and the later side's node joins vc from the dummy node's level and
shares charge with it. Both nodes then return to the dummy node, which has not
moved yet, so their charge, (Cs_up + Cs_dn) times vc's step, never reaches the
filter. With the extracted Cs_up of 150 to 220 fF and Cs_dn of 75 to 100 fF
that is 20 to 25% of the charge, and in a 1 ns pulse the leading node alone
takes Cs_up / (1.0 pF + Cs_up) of the current, 14 to 18%, so the up current in
the bench's long pulses levels off at 82 to 86% of its DC current and never
reaches the 90% that the turn-on is read against.

The relation for the slope in the architecture's "Pump headroom and switching"
counts the dummy node's droop over Cd but not vc's step over C2, which is five
times larger with Cd near 5 pF. No follower can undo it, since the step
happens within the offset itself.

Fix
---

Not found within the pump. The term falls only with smaller steered nodes
against C2 (54 fF of the drawn upx is wiring, and a narrower p cascode raised
the mismatch at ss, failure note "Pump up cascode could not shrink for a smaller upx"), or with a larger C2,
which is the filter's and the loop's choice. charge_slope and switch_turn_on
stay open with these figures.

Correction
----------

The share of vc's step lowers the gain of every one-sided pulse on the filter,
short or long, by 14 to 18%, but it cannot raise the gain near zero offset above
Icp, which the filter's short cases showed (up to 95.1 uA at tt and +20 ps against
46.2 uA). With vc held at the pump's pin, where the share is gone, the slope near
zero is still up to 1.5 times Icp on the drawn pump, from the steered node's
recovery through its switch and the coupling of the UP and DN nets in the drawing
(failure note "Pump charge slope steep near zero offset on the drawn pump").
charge_slope is therefore judged on the held case, and the filter's gains are
printed and held only to their balance (charge_gain_balance).
