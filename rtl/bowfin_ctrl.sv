module bowfin_ctrl (
  input  logic        ref_clock,
  input  logic        fb_clock,
  input  logic        reset_b,

  input  logic        bus_select,
  input  logic        bus_write,
  input  logic [3:0]  bus_address,
  input  logic [15:0] bus_write_data,
  output logic [15:0] bus_read_data,

  output logic        enable,
  output logic        force_vc,
  output logic        force_vc_b,
  output logic [1:0]  vsel,
  output logic [3:0]  band,
  output logic [5:0]  trim,
  output logic [1:0]  nsel,
  output logic        lock,
  output logic        loss_of_lock
);

  localparam int WIDTH = 14;

  logic               window;
  logic               done;
  logic [WIDTH-1:0]   snapshot;
  logic               count_start;
  logic               count_continuous;
  logic               count_long;
  logic               count_valid;
  logic [WIDTH-1:0]   count;
  logic               count_timeout;
  logic               count_busy;
  logic               restart_enable;
  logic               restart_request;
  logic               restart;
  logic               band_override;
  logic [3:0]         band_value;
  logic               trim_override;
  logic [5:0]         trim_value;
  logic [2:0]         state;
  logic               closed;
  logic [3:0]         band_code;
  logic [5:0]         trim_code;
  logic               cal_fail;
  logic               timed_out;
  logic signed [15:0] cal_difference;
  logic signed [15:0] lock_difference;
  logic               loss;

  assign restart = restart_request || (loss && restart_enable);

  // fb domain
  bowfin_ctrl_fb_counter #(.WIDTH(WIDTH)) fb_counter (
    .fb_clock(fb_clock),
    .reset_b (reset_b),
    .window  (window),
    .snapshot(snapshot),
    .done    (done)
  );

  // ref domain
  bowfin_ctrl_count #(.WIDTH(WIDTH)) counter (
    .clock      (ref_clock),
    .reset_b    (reset_b),
    .start      (count_start),
    .stop       (restart),
    .continuous (count_continuous),
    .long_window(count_long),
    .snapshot   (snapshot),
    .done       (done),
    .window     (window),
    .valid      (count_valid),
    .count      (count),
    .timeout    (count_timeout),
    .busy       (count_busy)
  );

  bowfin_ctrl_sequencer #(.WIDTH(WIDTH)) sequencer (
    .clock           (ref_clock),
    .reset_b         (reset_b),
    .restart         (restart),
    .band_override   (band_override),
    .trim_override   (trim_override),
    .count_start     (count_start),
    .count_continuous(count_continuous),
    .count_long      (count_long),
    .count_valid     (count_valid),
    .count           (count),
    .count_timeout   (count_timeout),
    .count_busy      (count_busy),
    .state           (state),
    .closed          (closed),
    .enable          (enable),
    .force_vc        (force_vc),
    .force_vc_b      (force_vc_b),
    .vsel            (vsel),
    .band_code       (band_code),
    .trim_code       (trim_code),
    .cal_fail        (cal_fail),
    .timed_out       (timed_out),
    .cal_difference  (cal_difference)
  );

  bowfin_ctrl_lock #(.WIDTH(WIDTH)) detector (
    .clock     (ref_clock),
    .reset_b   (reset_b),
    .clear     (!closed || restart),
    .valid     (count_valid),
    .count     (count),
    .timeout   (count_timeout),
    .lock      (lock),
    .loss      (loss),
    .difference(lock_difference)
  );

  bowfin_ctrl_registers registers (
    .clock          (ref_clock),
    .reset_b        (reset_b),
    .bus_select     (bus_select),
    .bus_write      (bus_write),
    .bus_address    (bus_address),
    .bus_write_data (bus_write_data),
    .bus_read_data  (bus_read_data),
    .restart_enable (restart_enable),
    .restart_request(restart_request),
    .nsel           (nsel),
    .band_override  (band_override),
    .band_value     (band_value),
    .trim_override  (trim_override),
    .trim_value     (trim_value),
    .loss_of_lock   (loss_of_lock),
    .state          (state),
    .lock           (lock),
    .loss           (loss),
    .cal_fail       (cal_fail),
    .timed_out      (timed_out),
    .band           (band),
    .trim           (trim),
    .cal_difference (cal_difference),
    .lock_difference(lock_difference)
  );

  // codes in use
  always_ff @(posedge ref_clock or negedge reset_b)
    if (!reset_b) begin
      band <= 4'd8;
      trim <= 6'd24;
    end else begin
      band <= band_override ? band_value : band_code;
      trim <= trim_override ? trim_value : trim_code;
    end

endmodule
