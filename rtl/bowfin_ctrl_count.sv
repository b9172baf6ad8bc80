module bowfin_ctrl_count #(
  parameter int WIDTH          = 14,
  parameter int SHORT_CYCLES   = 256,
  parameter int LONG_CYCLES    = 2048,
  parameter int TIMEOUT_CYCLES = 64
) (
  input  logic             clock,
  input  logic             reset_b,
  input  logic             start,
  input  logic             stop,
  input  logic             continuous,
  input  logic             long_window,
  input  logic [WIDTH-1:0] snapshot,
  input  logic             done,
  output logic             window,
  output logic             valid,
  output logic [WIDTH-1:0] count,
  output logic             timeout,
  output logic             busy
);

  localparam int TIMER_BITS = $clog2(TIMEOUT_CYCLES);
  localparam int ELAPSED_BITS = $clog2(LONG_CYCLES);

  logic                    request;
  logic                    done_ref;
  logic                    returned;
  logic                    waiting;
  logic                    have_start;
  logic                    ending;
  logic [TIMER_BITS-1:0]   timer;
  logic [ELAPSED_BITS-1:0] elapsed;
  logic [ELAPSED_BITS-1:0] last_cycle;
  logic [WIDTH-1:0]        previous;
  logic [WIDTH-1:0]        captured;
  logic                    arrived;
  logic                    sample;

  bowfin_sync done_sync (
    .clock  (clock),
    .reset_b(reset_b),
    .data   (done),
    .synced (done_ref)
  );

  // window launch on the falling edge, half a period away from an fb edge in lock
  always_ff @(negedge clock or negedge reset_b)
    if (!reset_b) window <= 1'b0;
    else          window <= request;

  assign returned   = (done_ref == request);
  assign last_cycle = ELAPSED_BITS'(long_window ? LONG_CYCLES - 1 : SHORT_CYCLES - 1);
  assign sample     = busy && !stop && (elapsed == last_cycle) && (continuous || !ending);

  always_ff @(posedge clock or negedge reset_b)
    if (!reset_b) begin
      request    <= 1'b0;
      waiting    <= 1'b0;
      have_start <= 1'b0;
      ending     <= 1'b0;
      timer      <= '0;
      elapsed    <= '0;
      previous   <= '0;
      captured   <= '0;
      arrived    <= 1'b0;
      count      <= '0;
      valid      <= 1'b0;
      timeout    <= 1'b0;
      busy       <= 1'b0;
    end else begin
      valid   <= 1'b0;
      timeout <= 1'b0;
      arrived <= 1'b0;

      if (stop) begin
        busy    <= 1'b0;
        waiting <= 1'b0;
      end else if (start && !busy) begin
        busy       <= 1'b1;
        have_start <= 1'b0;
        ending     <= 1'b0;
        elapsed    <= '0;
        timer      <= '0;
        // a request lost to an earlier timeout is still outstanding
        if (returned) begin
          request <= !request;
          waiting <= 1'b1;
        end else begin
          busy    <= 1'b0;
          timeout <= 1'b1;
        end
      end else if (busy) begin
        elapsed <= elapsed + 1'b1;

        // The snapshot bus is taken straight into a flop, so the crossing
        // holds no logic, and the count is formed a cycle later.
        if (waiting) begin
          timer <= timer + 1'b1;
          if (returned) begin
            waiting  <= 1'b0;
            captured <= snapshot;
            arrived  <= 1'b1;
          end else if (timer == TIMER_BITS'(TIMEOUT_CYCLES - 1)) begin
            waiting <= 1'b0;
            busy    <= 1'b0;
            timeout <= 1'b1;
          end
        end

        if (arrived) begin
          previous   <= captured;
          have_start <= 1'b1;
          if (have_start) begin
            count <= captured - previous;
            valid <= 1'b1;
            if (!continuous) busy <= 1'b0;
          end
        end

        // next sample
        if (sample) begin
          request <= !request;
          waiting <= 1'b1;
          timer   <= '0;
          elapsed <= '0;
          ending  <= 1'b1;
        end
      end
    end

endmodule
