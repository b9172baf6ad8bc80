module bowfin_ctrl_sequencer
  import bowfin_ctrl_pkg::*;
#(
  parameter int WIDTH              = 14,
  parameter int BIAS_CYCLES        = 1000,
  parameter int BAND_SETTLE_CYCLES = 16,
  parameter int VSET_SETTLE_CYCLES = 1024,
  parameter int TARGET_COUNT       = 256
) (
  input  logic               clock,
  input  logic               reset_b,
  input  logic               restart,
  input  logic               band_override,
  input  logic               trim_override,

  output logic               count_start,
  output logic               count_continuous,
  output logic               count_long,
  input  logic               count_valid,
  input  logic [WIDTH-1:0]   count,
  input  logic               count_timeout,
  input  logic               count_busy,

  output logic [2:0]         state,
  output logic               closed,
  output logic               enable,
  output logic               force_vc,
  output logic               force_vc_b,
  output logic [1:0]         vsel,
  output logic [3:0]         band_code,
  output logic [5:0]         trim_code,
  output logic               cal_fail,
  output logic               timed_out,
  output logic signed [15:0] cal_difference
);

  typedef enum logic [3:0] {
    WAIT_BIAS,
    BAND_SETTLE,
    BAND_COUNT,
    BAND_DECIDE,
    LOW_SETTLE,
    LOW_COUNT,
    HIGH_SETTLE,
    HIGH_COUNT,
    FORM,
    CHECK,
    DIVIDE,
    VSET_SETTLE,
    CLOSED
  } step_t;

  localparam logic [1:0] VSEL_MID  = 2'b00;
  localparam logic [1:0] VSEL_LOW  = 2'b01;
  localparam logic [1:0] VSEL_HIGH = 2'b10;

  localparam logic [WIDTH:0] TARGET = TARGET_COUNT[WIDTH:0];

  step_t              step;
  step_t              after_search;
  logic [10:0]        timer;
  logic [2:0]         search_step;
  logic [3:0]         band_result;
  logic [3:0]         band_kept;
  logic               at_least;
  logic [WIDTH:0]     this_distance;
  logic [WIDTH:0]     best_distance;
  logic [WIDTH-1:0]   count_low;
  logic [WIDTH-1:0]   count_high;
  logic signed [15:0] difference;
  logic               start_pulse;
  logic               divide_start;
  logic               divide_ready;
  logic [15:0]        dividend;
  logic [15:0]        divisor;
  logic [15:0]        quotient;

  assign closed           = (step == CLOSED);
  assign count_start      = closed ? !count_busy && !restart : start_pulse;
  assign count_continuous = closed;
  assign count_long       = (step == LOW_COUNT) || (step == HIGH_COUNT);
  assign band_kept        = at_least ? band_code : band_result;
  assign difference       = $signed({2'b00, count_high}) - $signed({2'b00, count_low});

  function automatic logic [WIDTH:0] distance(input logic [WIDTH-1:0] value);
    return ({1'b0, value} >= TARGET) ? {1'b0, value} - TARGET : TARGET - {1'b0, value};
  endfunction

  always_comb
    if (trim_override) after_search = VSET_SETTLE;
    else               after_search = LOW_SETTLE;

  // reported state
  always_comb
    case (step)
      WAIT_BIAS:                                      state = 3'd0;
      BAND_SETTLE, BAND_COUNT, BAND_DECIDE:           state = 3'd1;
      LOW_SETTLE, LOW_COUNT, HIGH_SETTLE, HIGH_COUNT,
      FORM, CHECK, DIVIDE:                            state = 3'd2;
      VSET_SETTLE:                                    state = 3'd3;
      default:                                        state = 3'd4;
    endcase

  bowfin_ctrl_divide divide (
    .clock   (clock),
    .reset_b (reset_b),
    .start   (divide_start),
    .dividend(dividend),
    .divisor (divisor),
    .ready   (divide_ready),
    .quotient(quotient)
  );

  always_ff @(posedge clock or negedge reset_b)
    if (!reset_b) begin
      step           <= WAIT_BIAS;
      timer          <= '0;
      search_step    <= '0;
      band_result    <= '0;
      band_code      <= 4'd8;
      trim_code      <= 6'd24;
      at_least       <= 1'b0;
      this_distance  <= '0;
      best_distance  <= '0;
      count_low      <= '0;
      count_high     <= '0;
      cal_fail       <= 1'b0;
      timed_out      <= 1'b0;
      cal_difference <= '0;
      dividend       <= '0;
      divisor        <= '0;
      start_pulse    <= 1'b0;
      divide_start   <= 1'b0;
    end else if (restart) begin
      step        <= WAIT_BIAS;
      timer       <= '0;
      cal_fail    <= 1'b0;
      timed_out   <= 1'b0;
      start_pulse <= 1'b0;
    end else begin
      start_pulse  <= 1'b0;
      divide_start <= 1'b0;
      timer        <= timer + 1'b1;
      if (count_timeout) timed_out <= 1'b1;

      case (step)
        WAIT_BIAS:
          if (timer == 11'(BIAS_CYCLES - 1)) begin
            timer <= '0;
            if (band_override) begin
              step <= after_search;
            end else begin
              step        <= BAND_SETTLE;
              search_step <= '0;
              band_result <= '0;
              band_code   <= 4'd8;
            end
          end

        BAND_SETTLE:
          if (timer == 11'(BAND_SETTLE_CYCLES - 1)) begin
            step        <= BAND_COUNT;
            start_pulse <= 1'b1;
          end

        BAND_COUNT:
          if (count_timeout) begin
            cal_fail  <= 1'b1;
            timed_out <= 1'b1;
            timer     <= '0;
            step      <= after_search;
          end else if (count_valid) begin
            at_least      <= ({1'b0, count} >= TARGET);
            this_distance <= distance(count);
            step          <= BAND_DECIDE;
          end

        // successive approximation, then the next band up
        BAND_DECIDE: begin
          timer       <= '0;
          search_step <= search_step + 1'b1;
          step        <= BAND_SETTLE;
          case (search_step)
            3'd0, 3'd1, 3'd2: begin
              band_result <= band_kept;
              band_code   <= band_kept | (4'b0100 >> search_step[1:0]);
            end
            3'd3: begin
              band_result <= band_kept;
              band_code   <= band_kept;
            end
            3'd4: begin
              best_distance <= this_distance;
              if (band_code == 4'd15)
                step <= after_search;
              else
                band_code <= band_code + 1'b1;
            end
            default: begin
              if (this_distance >= best_distance)
                band_code <= band_code - 1'b1;
              step <= after_search;
            end
          endcase
        end

        LOW_SETTLE:
          if (timer == 11'(VSET_SETTLE_CYCLES - 1)) begin
            step        <= LOW_COUNT;
            start_pulse <= 1'b1;
          end

        LOW_COUNT:
          if (count_timeout) begin
            cal_fail  <= 1'b1;
            timed_out <= 1'b1;
            timer     <= '0;
            step      <= VSET_SETTLE;
          end else if (count_valid) begin
            count_low <= count;
            timer     <= '0;
            step      <= HIGH_SETTLE;
          end

        HIGH_SETTLE:
          if (timer == 11'(VSET_SETTLE_CYCLES - 1)) begin
            step        <= HIGH_COUNT;
            start_pulse <= 1'b1;
          end

        HIGH_COUNT:
          if (count_timeout) begin
            cal_fail  <= 1'b1;
            timed_out <= 1'b1;
            timer     <= '0;
            step      <= VSET_SETTLE;
          end else if (count_valid) begin
            count_high <= count;
            step       <= FORM;
          end

        FORM: begin
          cal_difference <= difference;
          step           <= CHECK;
        end

        // code = round(CAL_NUMERATOR / difference) - 16
        CHECK: begin
          timer <= '0;
          if (cal_difference <= 0) begin
            cal_fail  <= 1'b1;
            trim_code <= 6'd63;
            step      <= VSET_SETTLE;
          end else begin
            dividend     <= 16'(CAL_NUMERATOR) + 16'(cal_difference >>> 1);
            divisor      <= cal_difference;
            divide_start <= 1'b1;
            step         <= DIVIDE;
          end
        end

        DIVIDE:
          if (divide_ready) begin
            timer <= '0;
            step  <= VSET_SETTLE;
            if (quotient < 16'd16) begin
              cal_fail  <= 1'b1;
              trim_code <= 6'd0;
            end else if (quotient > 16'd79) begin
              cal_fail  <= 1'b1;
              trim_code <= 6'd63;
            end else begin
              trim_code <= 6'(quotient - 16'd16);
            end
          end

        VSET_SETTLE:
          if (timer == 11'(VSET_SETTLE_CYCLES - 1))
            step <= CLOSED;

        default:
          timer <= '0;
      endcase
    end

  // registered drives for the analog blocks
  always_ff @(posedge clock or negedge reset_b)
    if (!reset_b) begin
      enable     <= 1'b0;
      force_vc   <= 1'b1;
      force_vc_b <= 1'b0;
      vsel       <= VSEL_MID;
    end else begin
      enable     <= closed && !restart;
      force_vc   <= !closed || restart;
      force_vc_b <= closed && !restart;
      case (step)
        LOW_SETTLE, LOW_COUNT:   vsel <= VSEL_LOW;
        HIGH_SETTLE, HIGH_COUNT: vsel <= VSEL_HIGH;
        default:                 vsel <= VSEL_MID;
      endcase
    end

endmodule
