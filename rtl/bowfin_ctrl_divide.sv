module bowfin_ctrl_divide #(
  parameter int WIDTH = 16
) (
  input  logic             clock,
  input  logic             reset_b,
  input  logic             start,
  input  logic [WIDTH-1:0] dividend,
  input  logic [WIDTH-1:0] divisor,
  output logic             ready,
  output logic [WIDTH-1:0] quotient
);

  localparam int STEP_BITS = $clog2(WIDTH + 1);

  logic [WIDTH-1:0]     numerator;
  logic [WIDTH-1:0]     denominator;
  logic [WIDTH-1:0]     remainder;
  logic [WIDTH:0]       shifted;
  logic [STEP_BITS-1:0] steps;
  logic                 running;

  assign shifted = {remainder, numerator[WIDTH-1]};

  // restoring division, one quotient bit a cycle
  always_ff @(posedge clock or negedge reset_b)
    if (!reset_b) begin
      numerator   <= '0;
      denominator <= '0;
      remainder   <= '0;
      quotient    <= '0;
      steps       <= '0;
      running     <= 1'b0;
      ready       <= 1'b0;
    end else begin
      ready <= 1'b0;
      if (start) begin
        numerator   <= dividend;
        denominator <= divisor;
        remainder   <= '0;
        quotient    <= '0;
        steps       <= STEP_BITS'(WIDTH);
        running     <= 1'b1;
      end else if (running) begin
        numerator <= numerator << 1;
        if (shifted >= {1'b0, denominator}) begin
          remainder <= WIDTH'(shifted - {1'b0, denominator});
          quotient  <= {quotient[WIDTH-2:0], 1'b1};
        end else begin
          remainder <= shifted[WIDTH-1:0];
          quotient  <= {quotient[WIDTH-2:0], 1'b0};
        end
        steps <= steps - 1'b1;
        if (steps == 1) begin
          running <= 1'b0;
          ready   <= 1'b1;
        end
      end
    end

endmodule
