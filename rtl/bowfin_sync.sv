module bowfin_sync (
  input  logic clock,
  input  logic reset_b,
  input  logic data,
  output logic synced
);

  logic first;

  always_ff @(posedge clock or negedge reset_b)
    if (!reset_b) begin
      first  <= 1'b0;
      synced <= 1'b0;
    end else begin
      first  <= data;
      synced <= first;
    end

endmodule
