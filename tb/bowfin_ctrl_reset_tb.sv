`timescale 1ns / 1ps

module bowfin_ctrl_reset_tb;

  logic        ref_clock = 1'b0;
  logic        fb_clock = 1'b0;
  logic        reset_b;
  logic        bus_select = 1'b0;
  logic        bus_write = 1'b0;
  logic [3:0]  bus_address = 4'd0;
  logic [15:0] bus_write_data = 16'd0;
  logic [15:0] bus_read_data;
  logic        enable;
  logic        force_vc;
  logic        force_vc_b;
  logic [1:0]  vsel;
  logic [3:0]  band;
  logic [5:0]  trim;
  logic [1:0]  nsel;
  logic        lock;
  logic        loss_of_lock;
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
