package bowfin_ctrl_pkg;
  localparam int unsigned CAL_NUMERATOR = 9300;
endpackage
