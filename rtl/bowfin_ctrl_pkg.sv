package bowfin_ctrl_pkg;
  localparam int unsigned CAL_NUMERATOR = 12200;
endpackage
