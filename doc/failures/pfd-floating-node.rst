PFD flop node floated at the operating point
============================================

The dynamic flop of the PFD has a node that nothing drives while its clock is
low and the flop is set. At ff every operating point of the PFD check fell
back from dynamic to true gmin stepping, and a stalled fb would have left
that node to leakage.

A weak inverter of l = 1 um now feeds the flop's output back to that node.
The operating point now converges without gmin stepping at every corner, and
the reset pulse grew by about 12 ps.
