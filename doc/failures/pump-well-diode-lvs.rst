Pump well diodes had nothing to match in the layout
===================================================

The schematic modelled the junction of each driven p-well to its deep n-well
as a sky130_fd_pr__diode_pw2nd_05v5 of the well's area (9000 um2 for the n
mirror, 100 um2 for the n input pair of the dummy amplifier). With the wells
drawn and no diode in them, LVS of the drawn pump found no diode at all:
0 diode_pw2nd_05v5 in the layout against 2 in the schematic, with the anode
on pwell and the cathodes on vdd missing.

Magic extracts the p-well to deep n-well junction only as a capacitance
between the two nets, never as a device.

Each p-well now holds a kit n+ diode drawn by the kit's generator, cathode on
vdd and anode the well, and the schematic gives those diodes the drawn area
and perimeter with rs_int=981. The junction of the whole well comes from the
extraction as capacitance (944 fF from pwell to vdd).

The first drawn diodes were 4 x 4 um and 2 x 2 um. The extracted diode carries
no rs_int, so its series resistance is the kit's default divided by the area,
a few picoohms, and the pump bench on the extraction read a steady 32 nA in
the p-well ammeter at tt against 0.6 nA on the schematic. That current is a
solver error in proportion to the diode's area. Both diodes are now the kit's
smallest (0.45 x 0.45 um), and the ammeter reads 1.9 nA at tt.
