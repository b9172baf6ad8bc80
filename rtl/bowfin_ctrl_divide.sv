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
  logic [WIDTH+1:0]     difference;
  logic                 borrow;
  logic [STEP_BITS-1:0] steps;
  logic                 running;
  logic                 decide;

  assign shifted = {remainder, numerator[WIDTH-1]};
  assign borrow  = difference[WIDTH+1];

  // restoring division, one quotient bit every two cycles
  // The difference and its borrow are registered a cycle before they select
  // the remainder and the quotient bit, because the select fans out to 17
  // flops and a compare in front of it was too slow at ss.
  always_ff @(posedge clock or negedge reset_b)
    if (!reset_b) begin
      numerator   <= '0;
      denominator <= '0;
      remainder   <= '0;
      difference  <= '0;
      quotient    <= '0;
      steps       <= '0;
      running     <= 1'b0;
      decide      <= 1'b0;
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
        decide      <= 1'b0;
      end else if (running) begin
        decide <= !decide;
        if (!decide) begin
          difference <= {1'b0, shifted} - {2'b0, denominator};
        end else begin
          numerator <= numerator << 1;
          if (borrow) begin
            remainder <= shifted[WIDTH-1:0];
            quotient  <= {quotient[WIDTH-2:0], 1'b0};
          end else begin
            remainder <= difference[WIDTH-1:0];
            quotient  <= {quotient[WIDTH-2:0], 1'b1};
          end
          steps <= steps - 1'b1;
          if (steps == 1) begin
            running <= 1'b0;
            ready   <= 1'b1;
          end
        end
      end
    end

endmodule
