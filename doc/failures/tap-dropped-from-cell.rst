Tap inverter and dummy load missing under signoff
=================================================

The first phases run under signoff stopped with an unknown subcircuit
bowfin_buffer_tap. signoff takes from each cell file only the cell and the
subcircuits that it instantiates, and the tap inverter was a separate
subcircuit that bowfin_buffer did not use. The dummy clock load, then a second subcircuit
in the divider file, was dropped the same way.

The tap is now the input stage of bowfin_buffer, instantiated by the buffer, so
it always travels with the cell. That also makes the two gates on each ring
node identical. The dummy load moved into the bowfin_clockgen file as
bowfin_clockgen_load, since decks include that level themselves.
