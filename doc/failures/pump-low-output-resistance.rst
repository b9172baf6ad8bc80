Pump currents followed vc
========================

The first pump had bulk-driven cascodes whose cascode gates sat within a few
millivolts of the bottom gates, with the well tied to the drain of the
reference cascode. In a development run of the pump bench at the slow corner,
with an ideal 20 uA reference, the UP current fell by 7% and the DN current
rose by 4% over vc from 0.3 to 1.5 V, and the mismatch reached 13%.

The devices (100/1 p and 50/1 n at 50 uA) were in moderate inversion, so the
bottom devices sat in triode at the 90 mV that the cascodes left them, and
the mirrors had an output resistance of a few hundred kilohms. The well at
the cascode's drain also made the forward bulk bias as large as the drop of
the whole stack.

The bottom devices were widened into weak inversion (2000/2 p and 800/2 n),
each reference cascode became a diode that sets the cascode gate of its
mirror, and the well moved to the drain of the bottom device, so the forward
bulk bias equals the bottom device's drop of about 3 kT/q. The mismatch over
the same sweep is now below 1% at every corner.
