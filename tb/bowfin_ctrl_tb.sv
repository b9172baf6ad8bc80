`timescale 1ns / 1fs

module bowfin_ctrl_tb;

  import bowfin_ctrl_pkg::CAL_NUMERATOR;
  import bowfin_capture::reseed_capture;
  import bowfin_capture::captures;

  // loop values
  localparam real REF_PERIOD = 10.0;
  localparam real FILTER_R   = 10.0e3;
  localparam real FILTER_C1  = 48.0e-12;
  localparam real FILTER_C2  = 0.6e-12;
  localparam real PUMP_UNIT  = 20.0e-6;
  localparam real FORCE_R    = 36.0e3;

  localparam int WINDOW      = 256;
  localparam int LOCK_CYCLES = 20000;

  // ring models
  localparam int MODEL       = 0;
  localparam int GEOMETRIC   = 1;
  localparam int PINNED      = 2;
  localparam int SINGLE_BAND = 3;

  localparam logic [3:0] CONTROL         = 4'd0;
  localparam logic [3:0] DIVIDER         = 4'd1;
  localparam logic [3:0] BAND            = 4'd2;
  localparam logic [3:0] TRIM            = 4'd3;
  localparam logic [3:0] NUMERATOR       = 4'd4;
  localparam logic [3:0] STATUS          = 4'd5;
  localparam logic [3:0] CODES           = 4'd6;
  localparam logic [3:0] CAL_DIFFERENCE  = 4'd7;
  localparam logic [3:0] LOCK_DIFFERENCE = 4'd8;

  `include "bowfin_ctrl_signals.svh"

  bowfin_ctrl dut (.*);

  real curve [0:15][0:12];
  real curve_vdd;

  `include "ring_curves.svh"

  // ring, divider and filter state
  int      ring_kind = MODEL;
  real     ring_scale = 1.0;
  real     geometric_centre [0:15];
  real     geometric_gain = 0.21;
  real     geometric_offset = 0.0;
  real     pinned_mhz = 800.0;
  bit      fb_stopped = 1'b0;
  bit      ideal_force = 1'b0;
  real     vdd = 1.8;
  real     vc = 0.0;
  real     v1 = 0.0;
  real     pump_current = 0.0;
  realtime last_update = 0.0;
  bit      up = 1'b0;
  bit      dn = 1'b0;
  real     jitter_ns = 0.0;
  int      edge_seed = 1;
  bit      loaded = 1'b0;

  // case bookkeeping
  string case_name = "";
  int    case_checks = 0;
  int    case_failures = 0;
  int    cases = 0;
  int    failures = 0;
  string misses = "";

  // sequence monitor
  int    rule_breaks = 0;
  int    previous_state = 0;
  int    wait_cycles = 0;
  int    last_wait = 0;
  bit    lock_seen = 1'b0;
  bit    loss_before_lock = 1'b0;
  bit    low_seen = 1'b0;
  bit    high_after_low = 1'b0;
  bit    restart_seen = 1'b0;
  bit    search_seen = 1'b0;
  bit    calibration_seen = 1'b0;
  int    round_trip = 0;
  int    longest_round_trip = 0;

  function automatic int seed_of(input string name);
    int value;
    value = 17;
    for (int index = 0; index < name.len(); index++)
      value = (value * 31 + name[index]) & 32'h7fffffff;
    return value;
  endfunction

  function automatic real random_unit();
    return ($random(edge_seed) % 1001) / 1000.0;
  endfunction

  // ring frequency in MHz
  function automatic real curve_mhz(input int band_index, input real voltage);
    real position;
    real fraction;
    int  index;
    real frequency;
    position = (voltage - 0.3) / 0.1;
    index = $rtoi($floor(position));
    if (index < 0) index = 0;
    if (index > 11) index = 11;
    fraction = position - index;
    frequency = curve[band_index][index] + (curve[band_index][index + 1] - curve[band_index][index]) * fraction;
    if (frequency < 0.1 * curve[band_index][0]) frequency = 0.1 * curve[band_index][0];
    return frequency;
  endfunction

  function automatic real ring_mhz(input int band_index, input real voltage);
    case (ring_kind)
      MODEL:       return ring_scale * curve_mhz(band_index, voltage);
      SINGLE_BAND: return ring_scale * curve_mhz(15, voltage);
      GEOMETRIC:   return geometric_centre[band_index] * (1.0 + geometric_offset + geometric_gain * (voltage - vdd / 2.0));
      default:     return pinned_mhz;
    endcase
  endfunction

  function automatic real vset_level(input logic [1:0] select);
    case (select)
      2'b01:   return 0.35 * vdd;
      2'b10:   return 0.65 * vdd;
      default: return 0.5 * vdd;
    endcase
  endfunction

  function automatic real pump_unit();
    return PUMP_UNIT * (16 + trim) / 16.0;
  endfunction

  // filter, exact for a constant pump current between events
  function automatic void advance();
    real dt;
    real vset;
    real total;
    real charge_mean;
    real split;
    real tau;
    real settled;
    dt = ($realtime - last_update) * 1.0e-9;
    last_update = $realtime;
    if (dt <= 0.0) return;
    total = FILTER_C1 + FILTER_C2;
    if (force_vc) begin
      vset = vset_level(vsel);
      if (ideal_force) begin
        v1 = vset + (v1 - vset) * $exp(-dt / (FILTER_R * FILTER_C1));
        vc = vset;
      end else begin
        v1 = vset + (v1 - vset) * $exp(-dt / ((FILTER_R + FORCE_R) * FILTER_C1));
        vc = (vset * FILTER_R + v1 * FORCE_R) / (FILTER_R + FORCE_R);
      end
    end else begin
      charge_mean = (FILTER_C2 * vc + FILTER_C1 * v1) / total + pump_current * dt / total;
      tau = FILTER_R * FILTER_C1 * FILTER_C2 / total;
      settled = pump_current * FILTER_R * FILTER_C1 / total;
      split = settled + (vc - v1 - settled) * $exp(-dt / tau);
      vc = charge_mean + split * FILTER_C1 / total;
      v1 = charge_mean - split * FILTER_C2 / total;
    end
    if (vc > vdd) vc = vdd;
    if (vc < 0.0) vc = 0.0;
    if (v1 > vdd) v1 = vdd;
    if (v1 < 0.0) v1 = 0.0;
  endfunction

  // mean vc over the next period, with the pump off
  function automatic real mean_vc(input real period_ns);
    real total;
    real tau;
    real period;
    total = FILTER_C1 + FILTER_C2;
    tau = FILTER_R * FILTER_C1 * FILTER_C2 / total;
    period = period_ns * 1.0e-9;
    return (FILTER_C2 * vc + FILTER_C1 * v1) / total
           + (vc - v1) * FILTER_C1 / total * tau / period * (1.0 - $exp(-period / tau));
  endfunction

  function automatic real fb_period_ns();
    real period;
    int  ratio;
    ratio = 5 + nsel;
    period = ratio * 1000.0 / ring_mhz(band, vc);
    if (!force_vc) begin
      period = ratio * 1000.0 / ring_mhz(band, mean_vc(period));
      period = ratio * 1000.0 / ring_mhz(band, mean_vc(period));
    end
    return period;
  endfunction

  // reference, with jitter on its rising edges
  initial begin : reference
    realtime ideal;
    real     delay;
    ideal = 0.0;
    forever begin
      ideal += REF_PERIOD;
      delay = ideal + jitter_ns * random_unit() - $realtime;
      if (delay < 1.0) delay = 1.0;
      #(delay) ref_clock = 1'b1;
      #(REF_PERIOD / 2.0) ref_clock = 1'b0;
    end
  end

  // ring and divider
  initial begin : ring
    real half;
    wait (loaded);
    forever begin
      if (fb_stopped) begin
        fb_clock = 1'b0;
        wait (!fb_stopped);
      end
      while ((^{band, nsel}) === 1'bx) #(REF_PERIOD);
      advance();
      half = fb_period_ns() / 2.0;
      fb_clock = 1'b1;
      #(half) fb_clock = 1'b0;
      #(half + jitter_ns * random_unit());
    end
  end

  // phase detector and pump
  function automatic void detector_edge(input bit reference_edge);
    advance();
    if (enable) begin
      if (reference_edge) up = 1'b1;
      else                dn = 1'b1;
      if (up && dn) begin
        up = 1'b0;
        dn = 1'b0;
      end
    end
    pump_current = (up ? pump_unit() : 0.0) - (dn ? pump_unit() : 0.0);
  endfunction

  always @(posedge ref_clock) detector_edge(1'b1);

  always @(posedge fb_clock) detector_edge(1'b0);

  always @(negedge enable) begin
    advance();
    up = 1'b0;
    dn = 1'b0;
    pump_current = 0.0;
  end

  // sequence rules, sampled between edges
  always @(negedge ref_clock)
    if (reset_b) begin
      if (force_vc_b !== !force_vc) rule_breaks++;
      if (vsel === 2'b11) rule_breaks++;
      if (enable && force_vc) rule_breaks++;
      if (lock && !enable) rule_breaks++;
      if (lock) lock_seen = 1'b1;
      if (loss_of_lock && !lock_seen) loss_before_lock = 1'b1;

      if (dut.state == previous_state)
        case (dut.state)
          0, 1, 3: if (enable || !force_vc || vsel !== 2'b00) rule_breaks++;
          2:       if (enable || !force_vc) rule_breaks++;
          4:       if (!enable || force_vc || vsel !== 2'b00) rule_breaks++;
          default: rule_breaks++;
        endcase
      else if (!(dut.state == 0 || dut.state > previous_state) || dut.state > 4)
        rule_breaks++;

      if (dut.state == 2 && vsel == 2'b01) low_seen = 1'b1;
      if (dut.state == 2 && vsel == 2'b10 && low_seen) high_after_low = 1'b1;
      if (dut.state == 1) search_seen = 1'b1;
      if (dut.state == 2) calibration_seen = 1'b1;
      if (dut.state == 0 && previous_state != 0) restart_seen = 1'b1;
      if (dut.state == 0) wait_cycles++;
      else if (previous_state == 0) last_wait = wait_cycles;
      if (dut.state != 0) wait_cycles = 0;
      previous_state = dut.state;

      if (dut.counter.waiting) round_trip++;
      else round_trip = 0;
      if (round_trip > longest_round_trip) longest_round_trip = round_trip;
    end

  // bus
  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge ref_clock);
    bus_select = 1'b1;
    bus_write = 1'b1;
    bus_address = address;
    bus_write_data = data;
    @(negedge ref_clock);
    bus_select = 1'b0;
    bus_write = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    @(negedge ref_clock);
    bus_select = 1'b1;
    bus_write = 1'b0;
    bus_address = address;
    @(negedge ref_clock);
    bus_select = 1'b0;
    data = bus_read_data;
  endtask

  typedef struct packed {
    logic       timed_out;
    logic       failed;
    logic       lost;
    logic       locked;
    logic [2:0] state;
  } status_t;

  task automatic read_status(output status_t status);
    logic [15:0] value;
    read_register(STATUS, value);
    status = {value[7:4], value[2:0]};
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clock);
  endtask

  task automatic wait_lock(input int limit, output int waited);
    waited = 0;
    while (!lock && waited < limit) begin
      @(posedge ref_clock);
      waited++;
    end
  endtask

  task automatic wait_loss(input int limit, output int waited);
    waited = 0;
    while (!loss_of_lock && waited < limit) begin
      @(posedge ref_clock);
      waited++;
    end
  endtask

  task automatic wait_state(input int target, input int limit, output int waited);
    waited = 0;
    while (dut.state != target && waited < limit) begin
      @(posedge ref_clock);
      waited++;
    end
  endtask

  task automatic check(input bit condition, input string what);
    case_checks++;
    if (!condition) begin
      case_failures++;
      $display("  fail %s: %s", case_name, what);
    end
  endtask

  task automatic start_case(input string name, input int kind);
    case_name = name;
    case_checks = 0;
    case_failures = 0;
    reset_b = 1'b0;
    ring_kind = kind;
    ring_scale = 1.0;
    geometric_offset = 0.0;
    ideal_force = 1'b0;
    jitter_ns = 0.0;
    edge_seed = seed_of(name);
    reseed_capture(seed_of({name, " capture"}));
    vdd = (kind == MODEL || kind == SINGLE_BAND) ? curve_vdd : 1.8;
    vc = 0.0;
    v1 = 0.0;
    up = 1'b0;
    dn = 1'b0;
    pump_current = 0.0;
    last_update = $realtime;
    cycles(10);
    rule_breaks = 0;
    previous_state = 0;
    wait_cycles = 0;
    last_wait = 0;
    lock_seen = 1'b0;
    loss_before_lock = 1'b0;
    low_seen = 1'b0;
    high_after_low = 1'b0;
    restart_seen = 1'b0;
    search_seen = 1'b0;
    calibration_seen = 1'b0;
    round_trip = 0;
    longest_round_trip = 0;
    @(negedge ref_clock);
    reset_b = 1'b1;
  endtask

  task automatic end_case();
    check(rule_breaks == 0, $sformatf("sequence rules held (%0d breaks)", rule_breaks));
    cases++;
    failures += case_failures;
    if (case_failures != 0) begin
      misses = {misses, " ", case_name};
      $display("miss %s", case_name);
    end
    $display("case %s: %0d checks, %0d failed", case_name, case_checks, case_failures);
    fb_stopped = 1'b0;
  endtask

  // expected results, from the ring model and the logic's arithmetic
  function automatic real expected_count(input int band_index, input real voltage, input int ratio,
                                         input int window);
    return window * ring_mhz(band_index, voltage) / (ratio * 100.0);
  endfunction

  function automatic real count_distance(input int band_index, input int ratio);
    real count;
    count = expected_count(band_index, 0.5 * vdd, ratio, WINDOW);
    return (count > WINDOW) ? count - WINDOW : WINDOW - count;
  endfunction

  function automatic int expected_band(input int ratio);
    int result;
    int trial;
    result = 0;
    for (int step = 3; step >= 0; step--) begin
      trial = result | (1 << step);
      if (expected_count(trial, 0.5 * vdd, ratio, WINDOW) >= WINDOW) result = trial;
    end
    if (result < 15 && count_distance(result + 1, ratio) < count_distance(result, ratio))
      result++;
    return result;
  endfunction

  function automatic bit band_fits(input int chosen, input int ratio);
    int    expected;
    real   gap;
    expected = expected_band(ratio);
    gap = count_distance(chosen, ratio) - count_distance(expected, ratio);
    return chosen == expected || (gap < 2.0 && gap > -2.0);
  endfunction

  function automatic real expected_difference(input int band_index, input int ratio);
    return expected_count(band_index, 0.65 * vdd, ratio, 2048) - expected_count(band_index, 0.35 * vdd, ratio, 2048);
  endfunction

  function automatic int computed_trim(input int difference);
    if (difference <= 0) return 63;
    return (CAL_NUMERATOR + difference / 2) / difference - 16;
  endfunction

  function automatic int clamped_trim(input int difference);
    int code;
    code = computed_trim(difference);
    if (difference <= 0 || code > 63) return 63;
    if (code < 0) return 0;
    return code;
  endfunction

  task automatic check_calibration(input int ratio);
    logic [15:0] value;
    int          difference;
    real         expected;
    read_register(CAL_DIFFERENCE, value);
    difference = $signed(value);
    expected = expected_difference(band, ratio);
    check(difference > expected - 2.5 && difference < expected + 2.5,
          $sformatf("count difference %0d against %0.1f from the ring at N = %0d", difference, expected, ratio));
    check(trim == clamped_trim(difference),
          $sformatf("trim %0d is the code of difference %0d (%0d)", trim, difference, clamped_trim(difference)));
  endtask

  task automatic check_codes();
    logic [15:0] value;
    read_register(CODES, value);
    check(value[3:0] == band && value[13:8] == trim,
          $sformatf("codes register %h shows band %0d and trim %0d", value, band, trim));
  endtask

  // cases

  task automatic case_startup();
    int      waited;
    status_t status;
    start_case("startup", MODEL);
    write_register(CONTROL, 16'h0001);
    wait_lock(LOCK_CYCLES, waited);
    check(lock, $sformatf("lock within %0d cycles", LOCK_CYCLES));
    check(last_wait >= 1000 && last_wait <= 1003, $sformatf("bias wait of %0d cycles", last_wait));
    check(search_seen && calibration_seen && high_after_low,
          "band search, then counts at 0.35 vdd and 0.65 vdd");
    check(band_fits(band, 8), $sformatf("band %0d, expected %0d", band, expected_band(8)));
    check_calibration(8);
    $display("  lock %0d cycles after reset, band %0d, trim %0d", waited, band, trim);
    cycles(8 * WINDOW);
    read_status(status);
    check(status.state == 4 && status.locked && lock, "still locked eight windows later");
    check(!status.failed && !status.timed_out, "no cal_fail and no timeout");
    check(!status.lost && !loss_of_lock && !loss_before_lock, "no loss of lock before or after the first lock");
    check(!restart_seen, "no restart");
    check_codes();
    end_case();
  endtask

  task automatic case_gain_ratio();
    int waited;
    int trim_n8;
    int trim_n5;
    int band_n8;
    start_case("gain_n5_n8", GEOMETRIC);
    geometric_gain = 0.21;
    wait_lock(LOCK_CYCLES, waited);
    check(lock, "lock at N = 8");
    check_calibration(8);
    trim_n8 = trim;
    band_n8 = band;
    write_register(DIVIDER, 16'd0);
    write_register(CONTROL, 16'h0002);
    cycles(20);
    wait_lock(LOCK_CYCLES, waited);
    check(lock && nsel == 2'd0, "lock at N = 5");
    check_calibration(5);
    trim_n5 = trim;
    $display("  N = 8: band %0d, trim %0d; N = 5: band %0d, trim %0d", band_n8, trim_n8, band, trim_n5);
    check(band_n8 == 4 && band == 10, $sformatf("bands %0d at N = 8 and %0d at N = 5", band_n8, band));
    check(trim_n5 - trim_n8 <= 1 && trim_n8 - trim_n5 <= 1,
          $sformatf("trims %0d at N = 8 and %0d at N = 5 within one step", trim_n8, trim_n5));
    check(!loss_of_lock, "no loss of lock");
    end_case();
  endtask

  // largest count difference whose computed trim is the code asked for
  function automatic int difference_for(input int code);
    for (int difference = 4000; difference > 0; difference--)
      if (computed_trim(difference) == code) return difference;
    return 0;
  endfunction

  // Counts of 2048 cycles at 0.35 vdd and 0.65 vdd are made whole numbers, a
  // difference apart, so that the computed trim is known exactly.
  task automatic case_trim_clamp(input string name, input int computed, input int clamped);
    int          waited;
    status_t     status;
    logic [15:0] value;
    int          target;
    int          difference;
    start_case(name, GEOMETRIC);
    ideal_force = 1'b1;
    target = difference_for(computed);
    geometric_gain = target / 2.0 / (2048.0 * 0.15 * vdd);
    geometric_offset = (target % 2 == 1) ? 0.5 / 2048.0 : 0.0;
    wait_state(4, LOCK_CYCLES, waited);
    read_register(CAL_DIFFERENCE, value);
    difference = $signed(value);
    check(target > 0 && difference == target, $sformatf("count difference %0d against %0d", difference, target));
    check(computed_trim(difference) == computed, $sformatf("computed trim %0d", computed_trim(difference)));
    $display("  count difference %0d, computed trim %0d, trim %0d", difference, computed_trim(difference), trim);
    read_status(status);
    check(trim == clamped && status.failed, $sformatf("trim %0d with cal_fail %0d", trim, status.failed));
    check(status.state == 4 && !status.timed_out, "the loop closes with no timeout");
    end_case();
  endtask

  task automatic case_flat_ring();
    int          waited;
    status_t     status;
    logic [15:0] value;
    start_case("flat_ring", GEOMETRIC);
    ideal_force = 1'b1;
    geometric_gain = 0.0;
    wait_state(4, LOCK_CYCLES, waited);
    read_register(CAL_DIFFERENCE, value);
    read_status(status);
    check($signed(value) == 0, $sformatf("count difference %0d", $signed(value)));
    check(trim == 63 && status.failed, $sformatf("trim %0d with cal_fail %0d", trim, status.failed));
    end_case();
  endtask

  task automatic case_railed_half();
    int      waited;
    status_t status;
    bit      relocked;
    start_case("railed_half_percent", MODEL);
    wait_lock(LOCK_CYCLES, waited);
    check(lock, "lock before the ring rails");
    ring_kind = PINNED;
    pinned_mhz = (5 + nsel) * 100.0 * 0.995;
    wait_loss(4 * WINDOW + 64, waited);
    check(loss_of_lock && !lock, $sformatf("loss of lock %0d cycles after the ring rails", waited));
    relocked = 1'b0;
    repeat (16 * WINDOW) begin
      @(posedge ref_clock);
      if (lock) relocked = 1'b1;
    end
    read_status(status);
    check(!relocked && status.lost && status.state == 4, "no lock over 16 windows, and no restart while it is disabled");
    end_case();
  endtask

  task automatic case_railed_closed(input string name, input real factor);
    int waited;
    bit declared;
    start_case(name, MODEL);
    write_register(CONTROL, 16'h0001);
    wait_state(4, LOCK_CYCLES, waited);
    ring_kind = PINNED;
    pinned_mhz = (5 + nsel) * 100.0 * factor;
    declared = 1'b0;
    repeat (24 * WINDOW) begin
      @(posedge ref_clock);
      if (lock) declared = 1'b1;
    end
    check(!declared, "no lock over 24 windows");
    check(!loss_of_lock && !restart_seen, "no loss of lock and no restart before a first lock");
    end_case();
  endtask

  task automatic case_ratio_override();
    int          waited;
    logic [15:0] value;
    start_case("n_override", MODEL);
    write_register(CONTROL, 16'h0001);
    wait_lock(LOCK_CYCLES, waited);
    check(lock && nsel == 2'd3, "lock at N = 8");
    write_register(DIVIDER, 16'd1);
    wait_loss(2 * WINDOW + 64, waited);
    check(loss_of_lock && !lock, $sformatf("loss of lock %0d cycles after N changes", waited));
    cycles(4);
    check(restart_seen, "restart on the loss");
    wait_lock(LOCK_CYCLES, waited);
    check(lock && nsel == 2'd1, "lock again at N = 6");
    check(band_fits(band, 6), $sformatf("band %0d at N = 6, expected %0d", band, expected_band(6)));
    check_calibration(6);
    read_register(DIVIDER, value);
    check(value == 16'd1, "divider register reads 1");
    check(loss_of_lock, "loss of lock stays set");
    write_register(CONTROL, 16'h0005);
    read_register(CONTROL, value);
    check(!loss_of_lock && value == 16'h0001, "loss of lock clears, restart enable stays");
    end_case();
  endtask

  task automatic case_fb_stops();
    int      waited;
    status_t status;
    bit      declared;
    start_case("fb_stops_locked", MODEL);
    wait_lock(LOCK_CYCLES, waited);
    check(lock, "lock before fb stops");
    fb_stopped = 1'b1;
    waited = 0;
    while (lock && waited < WINDOW + 128) begin
      @(posedge ref_clock);
      waited++;
    end
    cycles(2);
    check(!lock && loss_of_lock, $sformatf("lock clears and loss of lock sets %0d cycles after fb stops", waited));
    cycles(WINDOW);
    read_status(status);
    check(status.state == 4 && status.timed_out && !restart_seen, "timeout flag set, and no restart while it is disabled");
    write_register(CONTROL, 16'h0002);
    cycles(2);
    check(restart_seen, "restart request");
    declared = 1'b0;
    waited = 0;
    while (dut.state != 4 && waited < 8000) begin
      @(posedge ref_clock);
      if (lock) declared = 1'b1;
      waited++;
    end
    read_status(status);
    check(status.state == 4, $sformatf("the sequence ends, %0d cycles after the restart", waited));
    check(status.failed && status.timed_out && !declared, "cal_fail and timeout, and no lock with fb stopped");
    end_case();
  endtask

  task automatic case_fb_never_starts();
    int      waited;
    status_t status;
    fb_stopped = 1'b1;
    start_case("fb_never_starts", MODEL);
    wait_state(4, 8000, waited);
    read_status(status);
    check(status.state == 4, $sformatf("the sequence ends (%0d cycles)", waited));
    check(status.failed && status.timed_out, "band search ends with cal_fail and timeout");
    check(band == 8, $sformatf("band %0d is the first trial", band));
    cycles(4 * WINDOW);
    check(!lock && !loss_of_lock, "no lock and no loss of lock");
    end_case();
  endtask

  task automatic case_slow_fb();
    int          waited;
    status_t     status;
    logic [15:0] value;
    real         slowest;
    real         expected;
    start_case("slow_fb_search", SINGLE_BAND);
    slowest = curve_mhz(15, 0.3) / 8.0;
    ring_scale = 0.96 * curve_mhz(15, 0.3) / curve_mhz(15, 0.5 * vdd);
    wait_state(4, LOCK_CYCLES, waited);
    read_status(status);
    $display("  slowest fb of band search %0.1f MHz, fb in the search %0.1f MHz, longest round trip %0d cycles",
             slowest, ring_mhz(0, 0.5 * vdd) / 8.0, longest_round_trip);
    check(status.state == 4 && !status.timed_out, "every count returns before its timeout");
    check(longest_round_trip < 32, $sformatf("longest round trip %0d cycles, under half the timeout",
                                             longest_round_trip));
    check(band <= 1, $sformatf("band %0d, one of the two top bands for a ring that is slow in every band", band));
    read_register(CAL_DIFFERENCE, value);
    expected = expected_difference(0, 8);
    check($signed(value) > expected - 2.5 && $signed(value) < expected + 2.5,
          $sformatf("count difference %0d against %0.1f", $signed(value), expected));
    end_case();
  endtask

  task automatic case_aligned_edges();
    int          waited;
    status_t     status;
    bit          moved;
    logic [15:0] value;
    start_case("aligned_edges", MODEL);
    jitter_ns = 0.02;
    wait_state(4, LOCK_CYCLES, waited);
    wait_lock(8 * WINDOW, waited);
    check(lock, $sformatf("lock %0d cycles after the loop closes, with jittered edges", waited));
    read_register(LOCK_DIFFERENCE, value);
    moved = 1'b0;
    repeat (16 * WINDOW) begin
      @(posedge ref_clock);
      if (!lock || dut.detector.difference != $signed(value)) moved = 1'b1;
    end
    read_status(status);
    check(!moved && !status.lost, "the running difference holds still for 16 windows");
    check(captures() > 0, $sformatf("%0d synchroniser captures were randomised", captures()));
    end_case();
  endtask

  task automatic case_registers();
    int          waited;
    logic [15:0] value;
    start_case("registers", MODEL);
    read_register(NUMERATOR, value);
    check(value == 16'(CAL_NUMERATOR), $sformatf("calibration constant reads %0d", value));
    read_register(DIVIDER, value);
    check(value == 16'd3 && nsel == 2'd3, "N = 8 after reset");
    read_register(BAND, value);
    check(value == 16'h0008, "band register after reset");
    read_register(TRIM, value);
    check(value == 16'h0018, "trim register after reset");
    read_register(CONTROL, value);
    check(value == 16'h0000, "control register after reset");
    check(band == 4'd8 && trim == 6'd24, "band 8 and trim 24 after reset");
    read_register(4'hf, value);
    check(value == 16'h0000, "an unused address reads zero");

    write_register(BAND, 16'h0105);
    write_register(TRIM, 16'h0128);
    write_register(DIVIDER, 16'd2);
    cycles(2);
    check(band == 4'd5 && trim == 6'd40 && nsel == 2'd2, "overrides reach the outputs");
    read_register(BAND, value);
    check(value == 16'h0105, "band register reads back");
    read_register(TRIM, value);
    check(value == 16'h0128, "trim register reads back");
    check_codes();
    wait_state(4, 4000, waited);
    check(dut.state == 4 && !search_seen && !calibration_seen, "overrides skip search and calibration");
    read_register(CAL_DIFFERENCE, value);
    check(value == 16'd0, "no calibration difference");

    write_register(BAND, 16'h0106);
    cycles(2);
    check(band == 4'd6, "band override follows in the closed loop");
    write_register(TRIM, 16'h0028);
    cycles(2);
    check(trim == 6'd24, "trim returns to its reset code");
    read_register(STATUS, value);
    check(value[2:0] == 3'd4 && value[4] == lock && value[5] == loss_of_lock, "status matches the outputs");
    read_register(LOCK_DIFFERENCE, value);
    check(value == dut.detector.difference, "running difference reads back");
    write_register(CONTROL, 16'h0002);
    cycles(3);
    check(dut.state == 0, "restart request");
    read_register(CONTROL, value);
    check(value == 16'h0000, "restart request reads zero");
    end_case();
  endtask

  initial begin
    load_ring_curves();
    for (int band_index = 0; band_index < 16; band_index++)
      geometric_centre[band_index] = 800.0 * $pow(1.6, (4 - band_index) / 6.0);
    #1.0;
    reset_b = 1'b0;
    loaded = 1'b1;

    case_startup();
    case_gain_ratio();
    case_trim_clamp("trim_over", 64, 63);
    case_trim_clamp("trim_under", -1, 0);
    case_flat_ring();
    case_railed_half();
    case_railed_closed("railed_two_percent", 1.02);
    case_railed_closed("railed_half_percent_closed", 0.995);
    case_ratio_override();
    case_fb_stops();
    case_fb_never_starts();
    case_slow_fb();
    case_aligned_edges();
    case_registers();

    if (misses != "") $display("misses:%s", misses);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
