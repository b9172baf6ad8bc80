`timescale 1ns / 1ps

module bowfin_ctrl_reset_tb;

  `include "bowfin_ctrl_signals.svh"
  int          unknowns = 0;

  bowfin_ctrl dut (.*);

  always #5.0 ref_clock = !ref_clock;

  task automatic check_outputs(input string when);
    logic [39:0] outputs;
    int          found;
    outputs = {bus_read_data, enable, force_vc, force_vc_b, vsel, band, trim, nsel, lock, loss_of_lock};
    found = 0;
    for (int bit_index = 0; bit_index < 40; bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
        found++;
    if (found != 0)
      $display("unknown output bits %s: %0d (%b)", when, found, outputs);
    unknowns += found;
  endtask

  // fb stays still, as it does before the ring starts
  initial begin
    #1.0;
    reset_b = 1'b0;
    #1.0;
    check_outputs("in reset with no clock edge");
    repeat (3) @(posedge ref_clock);
    #1.0;
    check_outputs("in reset");
    reset_b = 1'b1;
    repeat (5) @(posedge ref_clock);
    #1.0;
    check_outputs("five cycles after reset");
    repeat (1000) @(posedge ref_clock);
    #1.0;
    check_outputs("a thousand cycles after reset");
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
