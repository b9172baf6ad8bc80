module bowfin_ctrl_lock #(
  parameter int WIDTH         = 14,
  parameter int WINDOW_CYCLES = 256,
  parameter int STILL_WINDOWS = 4
) (
  input  logic               clock,
  input  logic               reset_b,
  input  logic               clear,
  input  logic               valid,
  input  logic [WIDTH-1:0]   count,
  input  logic               timeout,
  output logic               lock,
  output logic               loss,
  output logic signed [15:0] difference
);

  localparam int STILL_BITS = $clog2(STILL_WINDOWS + 1);
  localparam logic [WIDTH-1:0] TARGET = WINDOW_CYCLES[WIDTH-1:0];

  logic                  stepped;
  logic signed [15:0]    step;
  logic                  steady;
  logic                  rise;
  logic                  fall;
  logic signed [1:0]     drift;
  logic signed [2:0]     drift_next;
  logic                  moved;
  logic [STILL_BITS-1:0] still;

  // Every window is first classified, so that lock and loss of lock never
  // wait on a wide adder. drift is the running difference less its value at
  // lock, which can only be -1, 0 or 1 while lock holds.
  always_ff @(posedge clock or negedge reset_b)
    if (!reset_b) begin
      stepped <= 1'b0;
      step    <= '0;
      steady  <= 1'b0;
      rise    <= 1'b0;
      fall    <= 1'b0;
    end else begin
      stepped <= valid && !clear;
      if (valid) begin
        step   <= $signed({2'b00, count}) - $signed({2'b00, TARGET});
        steady <= (count == TARGET);
        rise   <= (count == TARGET + 1'b1);
        fall   <= (count == TARGET - 1'b1);
      end
    end

  assign drift_next = 3'(drift) + (rise ? 3'sd1 : fall ? -3'sd1 : 3'sd0);
  assign moved      = !(steady || rise || fall) || drift_next > 3'sd1 || drift_next < -3'sd1;

  always_ff @(posedge clock or negedge reset_b)
    if (!reset_b) begin
      difference <= '0;
      drift      <= '0;
      still      <= '0;
      lock       <= 1'b0;
      loss       <= 1'b0;
    end else begin
      loss <= 1'b0;
      if (clear) begin
        difference <= '0;
        drift      <= '0;
        still      <= '0;
        lock       <= 1'b0;
      end else if (stepped) begin
        difference <= difference + step;
        if (!steady)
          still <= '0;
        else if (still != STILL_BITS'(STILL_WINDOWS))
          still <= still + 1'b1;

        if (lock && moved) begin
          lock  <= 1'b0;
          loss  <= 1'b1;
          still <= '0;
        end else if (lock) begin
          drift <= drift_next[1:0];
        end else if (steady && still == STILL_BITS'(STILL_WINDOWS - 1)) begin
          lock  <= 1'b1;
          drift <= '0;
        end
      end else if (timeout) begin
        still <= '0;
        if (lock) begin
          lock <= 1'b0;
          loss <= 1'b1;
        end
      end
    end

endmodule
