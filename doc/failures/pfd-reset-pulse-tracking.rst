PFD reset pulse follows its gates more than R
=============================================

The reset delay of the PFD is a res_high_po of l = 5 um into the gates of the
merge stage, so its share of the pulse moves with R, which sets Icp through
the bias, while the gate capacitance moves by about 2% over the corners. The
gates of the loop still give three quarters of the pulse. Each figure below is
from a development deck of the charge bench's circuit on the extracted pump at
vc = 0.9 V and trim 24, with ref and fb aligned. The gate share is the pulse
with both resistors cut to l = 0.5 um, and the resistor share is the
difference.

.. list-table::
   :header-rows: 1

   * - Corner
     - Pulse (ps)
     - Gates alone (ps)
     - Resistor share (ps)
     - R against tt
     - 1 / Icp against tt
   * - tt
     - 189.7
     - 147.1
     - 42.6
     - 1.00
     - 1.00
   * - ss
     - 236.0
     - 189.9
     - 46.1
     - 1.20
     - 1.26
   * - ff
     - 139.9
     - 103.5
     - 36.4
     - 0.84
     - 0.80
   * - slow_cold
     - 238.1
     - 179.2
     - 58.9
     - 1.10
     - 1.16
   * - fast_hot_low_supply
     - 185.1
     - 153.9
     - 31.2
     - 0.91
     - 0.96
   * - slow_low_rc
     - 219.3
     - 186.4
     - 32.9
     - 0.90
     - 0.94
   * - fast_high_rc
     - 156.9
     - 107.6
     - 49.3
     - 1.12
     - 1.06

R and 1 / Icp are read from one unit of res_high_po and vdd / R at each corner.
The resistor share moves with R at every crossing, and also grows in the cold,
since the merge gates switch later on its ramp there. The pulse meets its
window at every corner and crossing (at most 250 ps, at least 110 ps at the
fast ones), but a larger resistor share would push ss and slow_cold past
250 ps, because the gates alone already give 190 ps at ss.

Against the present drawing's switches, whose UP path turns on slowly, the
margin of at least 20 ps is missed where that switch is slow. In the
development deck at ff and 0.9 V the UP turn-on is 133.9 ps and the margin
6.0 ps. In the crossings' charge cases (trim 24) the reset pulse is 240.0,
187.0, 222.9 and 160.4 ps at slow_cold, fast_hot_low_supply, slow_low_rc and
fast_high_rc, and the margin is -20.9 ps at slow_cold and -19.6 ps at
fast_hot_low_supply (UP turn-on 254.3 and 201.5 ps at 1.5 V) and -9.6 ps at
fast_high_rc (UP turn-on 165.7 ps at 0.9 V). Every point that misses has a
turn-on over the pump's own row of 150 ps. At fast_high_rc a switch that just
meets that row would leave 10 ps, so the pulse there relies on the turn-on of
about 80 ps that the pump aims at for fast transistors.

With the redrawn pump the charge bench at ss (revision ba1933d, trim 34) read
a longest pulse of 250.6 to 251.5 ps over vc, past the 250 ps limit, since the
bench takes the longest pulse of every cycle and its offset cycles run a few
picoseconds longer than the aligned ones of the development deck. The delay
resistors were shortened from l = 5 to l = 4, which takes about a fifth of the
resistor's share off every pulse.
