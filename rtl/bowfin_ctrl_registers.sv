module bowfin_ctrl_registers
  import bowfin_ctrl_pkg::*;
(
  input  logic               clock,
  input  logic               reset_b,

  input  logic               bus_select,
  input  logic               bus_write,
  input  logic [3:0]         bus_address,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [15:0]        bus_write_data,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [15:0]        bus_read_data,

  output logic               restart_enable,
  output logic               restart_request,
  output logic [1:0]         nsel,
  output logic               band_override,
  output logic [3:0]         band_value,
  output logic               trim_override,
  output logic [5:0]         trim_value,
  output logic               loss_of_lock,

  input  logic [2:0]         state,
  input  logic               lock,
  input  logic               loss,
  input  logic               cal_fail,
  input  logic               timed_out,
  input  logic [3:0]         band,
  input  logic [5:0]         trim,
  input  logic signed [15:0] cal_difference,
  input  logic signed [15:0] lock_difference
);

  localparam logic [3:0] CONTROL         = 4'd0;
  localparam logic [3:0] DIVIDER         = 4'd1;
  localparam logic [3:0] BAND            = 4'd2;
  localparam logic [3:0] TRIM            = 4'd3;
  localparam logic [3:0] NUMERATOR       = 4'd4;
  localparam logic [3:0] STATUS          = 4'd5;
  localparam logic [3:0] CODES           = 4'd6;
  localparam logic [3:0] CAL_DIFFERENCE  = 4'd7;
  localparam logic [3:0] LOCK_DIFFERENCE = 4'd8;

  logic        write;
  logic        read;
  logic [15:0] read_value;

  assign write = bus_select && bus_write;
  assign read  = bus_select && !bus_write;

  always_ff @(posedge clock or negedge reset_b)
    if (!reset_b) begin
      restart_enable  <= 1'b0;
      restart_request <= 1'b0;
      nsel            <= 2'd3;
      band_override   <= 1'b0;
      band_value      <= 4'd8;
      trim_override   <= 1'b0;
      trim_value      <= 6'd24;
      loss_of_lock    <= 1'b0;
    end else begin
      restart_request <= 1'b0;

      if (write)
        case (bus_address)
          CONTROL: begin
            restart_enable  <= bus_write_data[0];
            restart_request <= bus_write_data[1];
          end
          DIVIDER: nsel <= bus_write_data[1:0];
          BAND: begin
            band_value    <= bus_write_data[3:0];
            band_override <= bus_write_data[8];
          end
          TRIM: begin
            trim_value    <= bus_write_data[5:0];
            trim_override <= bus_write_data[8];
          end
          default: ;
        endcase

      // sticky, and a new loss wins over a clear in the same cycle
      if (loss)
        loss_of_lock <= 1'b1;
      else if (write && bus_address == CONTROL && bus_write_data[2])
        loss_of_lock <= 1'b0;
    end

  always_comb
    case (bus_address)
      CONTROL:         read_value = {15'd0, restart_enable};
      DIVIDER:         read_value = {14'd0, nsel};
      BAND:            read_value = {7'd0, band_override, 4'd0, band_value};
      TRIM:            read_value = {7'd0, trim_override, 2'd0, trim_value};
      NUMERATOR:       read_value = 16'(CAL_NUMERATOR);
      STATUS:          read_value = {8'd0, timed_out, cal_fail, loss_of_lock, lock, 1'b0, state};
      CODES:           read_value = {2'd0, trim, 4'd0, band};
      CAL_DIFFERENCE:  read_value = cal_difference;
      LOCK_DIFFERENCE: read_value = lock_difference;
      default:         read_value = 16'd0;
    endcase

  always_ff @(posedge clock or negedge reset_b)
    if (!reset_b)   bus_read_data <= '0;
    else if (read)  bus_read_data <= read_value;

endmodule
