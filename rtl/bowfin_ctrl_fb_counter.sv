module bowfin_ctrl_fb_counter #(
  parameter int WIDTH   = 14,
  parameter int SEGMENT = 4
) (
  input  logic             fb_clock,
  input  logic             reset_b,
  input  logic             window,
  output logic [WIDTH-1:0] snapshot,
  output logic             done
);

  localparam int SEGMENTS = (WIDTH + SEGMENT - 1) / SEGMENT;

  logic                window_fb, window_late, take;
  logic [WIDTH-1:0]    value;
  logic [WIDTH-1:0]    value_next;
  logic [SEGMENTS-1:0] carry;
  logic [SEGMENTS-1:0] carry_next;

  bowfin_sync window_sync (
    .clock  (fb_clock),
    .reset_b(reset_b),
    .data   (window),
    .synced (window_fb)
  );

  // The count is cut into 4-bit segments. The carry into each segment is
  // registered one count ahead, and the snapshot enable comes straight from a
  // flop, so no path is longer than a 4-bit increment at the fastest fb.
  always_comb begin
    logic enable;
    logic ones;

    value_next = value;
    enable     = 1'b1;
    for (int index = 0; index < WIDTH; index++) begin
      if (index % SEGMENT == 0) enable = (index == 0) || carry[index / SEGMENT];
      value_next[index] = value[index] ^ enable;
      enable            = enable & value[index];
    end

    // the bits below are all ones but for bit 0, which is about to set
    carry_next = '0;
    ones       = !value[0];
    for (int index = 1; index < WIDTH; index++) begin
      if (index % SEGMENT == 0) carry_next[index / SEGMENT] = ones;
      ones = ones & value[index];
    end
  end

  // Reset is released without regard to fb. Only the free-running count can
  // be disturbed by that, and every figure taken from it is a difference.
  always_ff @(posedge fb_clock or negedge reset_b)
    if (!reset_b) begin
      value       <= '0;
      carry       <= '0;
      window_late <= 1'b0;
      take        <= 1'b0;
      snapshot    <= '0;
      done        <= 1'b0;
    end else begin
      value       <= value_next;
      carry       <= carry_next;
      window_late <= window_fb;
      take        <= window_fb ^ window_late;
      if (take) begin
        snapshot <= value;
        done     <= window_late;
      end
    end

endmodule
