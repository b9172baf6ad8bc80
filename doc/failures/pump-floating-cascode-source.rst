Pump switches between bottom device and cascode were too slow
=============================================================

The first steered pump placed its switches between the bottom device and the
cascode. While a switch is off, the source of its cascode floats and the
cascode discharges it into vc until it cuts off. An estimate from the device
sizes (about 0.8 pF on that node, 50 uA, weak inversion) gives a drop near
0.1 V within one 10 ns reference period, so each turn-on would spend over a
nanosecond restoring the node, far longer than the reset delay of the PFD,
and the same charge would leak into vc between pulses.

The switches now steer the cascode's drain, either to vc or to a dummy node.
The bottom device and cascode carry their current all the time, so no node of
the large devices moves. The dummy node is held at vc by a small amplifier (a
pair of five-transistor stages with low-threshold n and p input pairs, for vc
from 0.3 to 1.5 V at the slow corner) and a 2 pF capacitor, so the steered
node does not share charge with vc when it is switched.
