Pump inputs and switch gates loaded by their routes
===================================================

The first drawing of the pump placed the switch gate drivers at the bottom of
the cell, beside the PFD inputs, and the steering switches 200 um above them.
The four PFD inputs and the eight switch gate nets ran on metal3 columns at
1.2 um pitch on the right bus, with metal2 tracks of about 100 um from each
row to its column. The extraction put 106 to 129 fF on each PFD input (49 fF
of it to its complement, which switches the other way) and 79 to 96 fF on each
gate net, against about 15 fF and 10 fF on the schematic. In the charge bench
at tt the PFD's reset pulse then reached only 0.38 V on up and dn, so up and
dn were never high together and the pump delivered almost no charge (the loop
bench's long case read an Icp of 0.0025 uA).

Moving the driver rows right above the switches left 91 to 117 fF on the
inputs, because the tracks still ran to the right bus. The columns of the
twelve nets now stand just right of the switch and driver rows, and their
tracks are under 10 um long. The extraction gives 27.5 to 33.9 fF on the PFD
inputs and 14 to 21 fF on the gate nets, and the cell is 14.4 um narrower.
