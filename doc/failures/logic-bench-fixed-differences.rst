Logic bench assumed one calibration constant
============================================

The cases for computed trims of 64 and -1 first set the ring's gain for count
differences of 116 and 620, which give those trims only at a CAL_NUMERATOR of
9300. When the constant was changed to 8500 in the working tree, a copy of the
logic with the calibration fault failed those two cases as well, because the
same differences now computed trims of 57 and -2.

The testbench now searches, from the constant in rtl/bowfin_ctrl_pkg.sv, for
the largest difference that computes each trim, and shapes the ring so that
both calibration counts are whole numbers that far apart. The cases pass at
9300 (differences 116 and 641) and at 8500 (106 and 586).
