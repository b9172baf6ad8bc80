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
vdd and anode the well: 4 x 4 um in the p-well of the n mirror and 2 x 2 um in
the p-well of the input pair. The schematic gives those diodes the drawn area
and perimeter and keeps rs_int=981. The junction of the whole well comes from
the extraction as capacitance (944 fF from pwell to vdd).
