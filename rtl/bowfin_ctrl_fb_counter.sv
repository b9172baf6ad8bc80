module bowfin_ctrl_fb_counter #(
  parameter int WIDTH = 14,
  parameter int LOW   = 7
) (
  input  logic             fb_clock,
  input  logic             reset_b,
  input  logic             window,
  output logic [WIDTH-1:0] snapshot,
  output logic             done
);

  localparam logic [LOW-1:0] LOW_LAST = {LOW{1'b1}};

  logic                 window_fb;
  logic                 window_late;
  logic                 take;
  logic [LOW-1:0]       low;
  logic [WIDTH-LOW-1:0] high;
  logic                 carry;

  bowfin_sync window_sync (
    .clock  (fb_clock),
    .reset_b(reset_b),
    .data   (window),
    .synced (window_fb)
  );

  // The carry into the high half is registered one count ahead, and the
  // snapshot enable comes straight from a flop, so no path is longer than a
  // 7-bit increment at the fastest fb.
  // Reset is released without regard to fb. Only the free-running count can
  // be disturbed by that, and every figure taken from it is a difference.
  always_ff @(posedge fb_clock or negedge reset_b)
    if (!reset_b) begin
      low         <= '0;
      high        <= '0;
      carry       <= 1'b0;
      window_late <= 1'b0;
      take        <= 1'b0;
      snapshot    <= '0;
      done        <= 1'b0;
    end else begin
      low         <= low + 1'b1;
      carry       <= (low == LOW_LAST - 1'b1);
      window_late <= window_fb;
      take        <= window_fb ^ window_late;
      if (carry) high <= high + 1'b1;
      if (take) begin
        snapshot <= {high, low};
        done     <= window_late;
      end
    end

endmodule
