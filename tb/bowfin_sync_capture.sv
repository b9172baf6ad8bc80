`timescale 1ns / 1fs

package bowfin_capture;
  real aperture_ns = 0.05;
  int  seed = 1;
  int  random_captures = 0;

  function automatic logic draw();
    random_captures = random_captures + 1;
    return logic'($random(seed) & 1);
  endfunction

  function automatic void reseed_capture(input int value);
    seed = value;
    random_captures = 0;
  endfunction

  function automatic int captures();
    return random_captures;
  endfunction
endpackage

// Replaces rtl/bowfin_sync.sv in the testbench. An input that moved within
// the aperture before the clock edge is captured as a random level.
module bowfin_sync (
  input  logic clock,
  input  logic reset_b,
  input  logic data,
  output logic synced
);

  logic    first;
  realtime changed = -1.0;

  always @(posedge data or negedge data) changed = $realtime;

  always @(posedge clock or negedge reset_b)
    if (!reset_b) begin
      first  <= 1'b0;
      synced <= 1'b0;
    end else begin
      if ($realtime - changed < bowfin_capture::aperture_ns)
        first <= bowfin_capture::draw();
      else
        first <= data;
      synced <= first;
    end

endmodule
