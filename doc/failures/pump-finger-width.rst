Pump reference and outputs had different fingers
================================================

With the references and the copy into the n mirror at half the width of the
outputs but the same number of fingers, DN exceeded UP by 4% at every corner
in a development run of the pump bench with an ideal 20 uA reference.

Halving the width per finger changed the threshold voltage of the narrower
devices, and in weak inversion a few millivolts is a few percent of current.

Every device of a mirror now has the same finger width and length, and ratios
are set by the number of fingers only.
