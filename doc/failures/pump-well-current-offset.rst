Pump p-well current shifted DN at the slow corner
=================================================

At the slow corner the pump bench showed UP 1.2% above DN at every vc
(mismatch_pct 1.5), while the typical and fast corners showed no offset.

The p-well is driven from the drain of the n reference device, so the whole
junction current of the well (0.53 uA at 125 C, mostly the forward-biased
sources of the bottom devices) is taken from the reference current before it
is mirrored into DN. The n-well current does not cause an offset, because it
adds to the p reference, which feeds UP and the n mirror alike.

The diodes of the adaptive gate bias were narrowed (p 360/2, n 160/2) so the
bulk drive settles lower, where the junction current of the p-well is a third
as large and the bottom devices are still near saturation. The mismatch at the
slow corner fell from 1.5% to 0.7%.
