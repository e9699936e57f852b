// ==============================================================================
// ronta_control_tb.sv  Self-checking testbench of the control logic
// ==============================================================================

`timescale 1ns / 1ps

module ronta_control_tb;

  // ----------------------------------------------------------------------------
  // Timing and limits
  // ----------------------------------------------------------------------------

  localparam realtime HIGH_NS        = 83.333;
  localparam realtime LOW_NS         = 83.334;
  localparam realtime PERIOD_NS      = HIGH_NS + LOW_NS;
  localparam realtime LATCH_DELAY_NS = 8.0;
  localparam realtime SKEW_NS        = 20.0;
  localparam realtime SETUP_MIN_NS   = 40.0;
  localparam realtime WAKE_MAX_NS    = 11.5 * PERIOD_NS;
  localparam realtime PRESET_MIN_NS  = 500.0;
  localparam realtime CHECK_DELAY_NS = 20.0;

  localparam int FIRST_TRACKING    = 8;
  localparam int CYCLES            = 12;
  localparam int BLOCK_CONVERSIONS = 500;
  localparam int PD_SCENARIOS      = 144;
  localparam int REGIONS           = 16;
  localparam int REPORTED_MAX      = 20;

  // Skew modes of the digit latches
  localparam int SKEW_RANDOM  = 0;
  localparam int SKEW_NOMINAL = 1;
  localparam int SKEW_LATE    = 2;
  localparam int SKEW_EARLY   = 3;

  // Conversion kinds
  localparam int FROM_INPUT    = 0;
  localparam int RANDOM_DIGITS = 1;
  localparam int FIXED_DIGITS  = 2;

  // ----------------------------------------------------------------------------
  // Device under test
  // ----------------------------------------------------------------------------

  logic       clk = 1'b0;
  logic       pd = 1'b0;
  logic       digit_a_high = 1'b0, digit_a_low = 1'b0;
  logic       digit_b_high = 1'b0, digit_b_low = 1'b0;
  logic [9:0] dout;
  logic       dvalid, track, sign_decision, nulling, output_short, cmfb_preset;

  ronta_control dut (
      .clk          (clk),
      .pd           (pd),
      .digit_a_high (digit_a_high),
      .digit_a_low  (digit_a_low),
      .digit_b_high (digit_b_high),
      .digit_b_low  (digit_b_low),
      .dout         (dout),
      .dvalid       (dvalid),
      .track        (track),
      .sign_decision(sign_decision),
      .nulling      (nulling),
      .output_short (output_short),
      .cmfb_preset  (cmfb_preset)
  );

  // ----------------------------------------------------------------------------
  // Clock
  // ----------------------------------------------------------------------------

  realtime rise_at = 0.0, fall_at = 0.0;

  initial forever begin
    #LOW_NS clk = 1'b1;
    #HIGH_NS clk = 1'b0;
  end

  always @(posedge clk) rise_at = $realtime;
  always @(negedge clk) fall_at = $realtime;

  // ----------------------------------------------------------------------------
  // Check counters
  // ----------------------------------------------------------------------------

  int checks = 0, failures = 0;

  task automatic check(input bit passed, input string message);
    checks++;
    if (!passed) begin
      failures++;
      if (failures <= REPORTED_MAX) $display("FAIL %0.3f ns  %s", $realtime, message);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Digit coding and correction of the reference model
  // ----------------------------------------------------------------------------

  // The bubble (1, 0) reads as zero, like the normal zero (0, 1).
  function automatic int digit_value(input bit high, input bit low);
    if (high && low) return 1;
    if (!high && !low) return -1;
    return 0;
  endfunction

  function automatic int sign_value(input bit high);
    return high ? 1 : -1;
  endfunction

  function automatic int output_code(input int sum);
    int code;
    code = (sum + 1024) >>> 1;
    if (code < 0) return 0;
    if (code > 1023) return 1023;
    return code;
  endfunction

  // ----------------------------------------------------------------------------
  // Conversion records
  // ----------------------------------------------------------------------------

  typedef struct packed {
    bit [10:1] high;
    bit [10:1] low;
    int        expected;
    int        kind;
    bit        over_range;
  } conversion_t;

  conversion_t pending, active;
  int skew_mode = SKEW_NOMINAL;

  function automatic real uniform();
    return $urandom_range(1 << 20) / real'(1 << 20);
  endfunction

  // Ideal residue loop with per-conversion threshold errors inside the redundancy.
  // The input sits at a fraction k/64 of a code bin, so the doubling stays exact in
  // double precision and the floor code is never decided by rounding.
  task automatic input_conversion(output conversion_t record);
    int        bin;
    real       residue, upper, lower;
    bit [10:1] high, low;
    bin     = $urandom_range(1087) - 32;
    residue = (bin + $urandom_range(63, 1) / 64.0) / 512.0 - 1.0;
    upper   = 0.25 + 0.4 * (uniform() - 0.5);
    lower   = -0.25 + 0.4 * (uniform() - 0.5);
    for (int step = 1; step <= 9; step++) begin
      high[step] = residue > upper;
      low[step]  = residue > lower;
      residue    = 2.0 * residue - digit_value(high[step], low[step]);
    end
    high[10]          = residue > 0.0;
    low[10]           = residue > lower;
    record.high       = high;
    record.low        = low;
    record.expected   = bin < 0 ? 0 : bin > 1023 ? 1023 : bin;
    record.over_range = bin < 0 || bin > 1023;
    record.kind       = FROM_INPUT;
  endtask

  function automatic bit [1:0] digit_of(input conversion_t record, input int step);
    bit [10:1] high, low;
    high = record.high;
    low  = record.low;
    return {high[step], low[step]};
  endfunction

  function automatic int weighted_code(input conversion_t record);
    int       sum = 0;
    bit [1:0] digit;
    for (int step = 1; step <= 9; step++) begin
      digit = digit_of(record, step);
      sum += digit_value(digit[1], digit[0]) * (1 << (10 - step));
    end
    digit = digit_of(record, 10);
    return output_code(sum + sign_value(digit[1]));
  endfunction

  task automatic random_conversion(output conversion_t record);
    record.high       = 10'($urandom);
    record.low        = 10'($urandom);
    record.expected   = weighted_code(record);
    record.over_range = 0;
    record.kind       = RANDOM_DIGITS;
  endtask

  // All +1, all -1, all zero, all bubbles, and the two signs of D10 for each
  task automatic fixed_conversion(output conversion_t record);
    int pattern;
    pattern = $urandom_range(7);
    case (pattern / 2)
      0: {record.high, record.low} = {10'h3ff, 10'h3ff};
      1: {record.high, record.low} = {10'h000, 10'h000};
      2: {record.high, record.low} = {10'h000, 10'h3ff};
      default: {record.high, record.low} = {10'h3ff, 10'h000};
    endcase
    record.high       = {pattern[0], record.high[9:1]};
    record.low        = {1'($urandom), record.low[9:1]};
    record.expected   = weighted_code(record);
    record.over_range = 0;
    record.kind       = FIXED_DIGITS;
  endtask

  task automatic new_conversion(output conversion_t record);
    int draw;
    draw = $urandom_range(99);
    if (draw < 70) input_conversion(record);
    else if (draw < 90) random_conversion(record);
    else fixed_conversion(record);
  endtask

  // ----------------------------------------------------------------------------
  // Reference model of the sequence
  // ----------------------------------------------------------------------------

  bit [1:0]   model_sync;
  bit         model_running;
  int         model_cycle;
  int         model_sum;
  bit         expect_track, expect_sign, expect_nulling, expect_short, expect_preset, expect_dvalid;
  logic [9:0] expect_dout;
  int         codes_expected = 0;
  conversion_t reported;

  task automatic model_reset();
    model_sync     = 2'b00;
    model_running  = 0;
    model_cycle    = FIRST_TRACKING;
    model_sum      = 0;
    expect_track   = 1;
    expect_sign    = 0;
    expect_nulling = 0;
    expect_short   = 1;
    expect_preset  = 1;
    expect_dvalid  = 0;
    expect_dout    = 10'd0;
  endtask

  // Cycle c ends at this edge, where pair B of cycle c is read.
  task automatic model_cycle_end();
    int       finished;
    bit [1:0] digit;
    finished = model_cycle;
    if (finished <= 4) begin
      digit     = digit_of(active, 2 * finished + 1);
      model_sum = 2 * model_sum + digit_value(digit[1], digit[0]);
      digit     = digit_of(active, 2 * finished + 2);
      model_sum = 2 * model_sum + (finished == 4 ? sign_value(digit[1]) : digit_value(digit[1], digit[0]));
    end

    if (finished == 4) begin
      expect_dout = output_code(model_sum);
      reported    = active;
      codes_expected++;
      check(output_code(model_sum) == active.expected,
            $sformatf("model code %0d against the expected code %0d (kind %0d)", output_code(model_sum),
                      active.expected, active.kind));
    end
    if (finished == 9) expect_preset = 0;

    model_cycle = (finished + 1) % CYCLES;
    if (model_cycle == 0) begin
      active    = pending;
      model_sum = 0;
    end
  endtask

  // The counter stays in reset at the edge where the synchronizer output rises.
  task automatic model_rise();
    bit was_running;
    was_running   = model_running;
    model_sync    = {model_sync[0], 1'b1};
    model_running = model_sync[1];
    if (was_running) model_cycle_end();
  endtask

  // Mode bits for the P1 phase that follows, and DVALID for cycles 5 and 6
  task automatic model_fall();
    int next;
    next           = (model_cycle + 1) % CYCLES;
    expect_track   = next >= 5;
    expect_sign    = next == 4;
    expect_nulling = next >= 10;
    expect_short   = next >= 5 && next <= 9;
    expect_dvalid  = model_cycle == 5;
  endtask

  initial model_reset();
  always @(posedge pd) model_reset();
  always @(posedge clk) if (!pd) model_rise();
  always @(negedge clk) if (!pd && model_running) model_fall();

  // ----------------------------------------------------------------------------
  // Digit latches of the two capacitor pairs
  // ----------------------------------------------------------------------------

  function automatic realtime skew();
    case (skew_mode)
      SKEW_NOMINAL: return 0.0;
      SKEW_LATE:    return SKEW_NS;
      SKEW_EARLY:   return -SKEW_NS;
      default:      return SKEW_NS * ($urandom_range(2) - 1.0);
    endcase
  endfunction

  // Pair A latches at the rise of P1, after the rising edge of CLK. The change is
  // scheduled from the falling edge before it, so an early skew needs no negative delay.
  always @(negedge clk) begin
    int       next;
    bit [1:0] digit;
    #0.5;
    next = model_running ? (model_cycle + 1) % CYCLES : FIRST_TRACKING;
    if (next == 0) new_conversion(pending);
    if (next == 0) digit = digit_of(pending, 1);
    else if (next <= 4) digit = digit_of(active, 2 * next + 1);
    else digit = 2'($urandom);
    {digit_a_high, digit_a_low} <= #(LOW_NS - 0.5 + LATCH_DELAY_NS + skew()) digit;
  end

  // Pair B latches at the rise of P2, after the falling edge of CLK.
  always @(posedge clk) begin
    bit [1:0] digit;
    #0.5;
    if (model_running && model_cycle <= 4) digit = digit_of(active, 2 * model_cycle + 2);
    else digit = 2'($urandom);
    {digit_b_high, digit_b_low} <= #(HIGH_NS - 0.5 + LATCH_DELAY_NS + skew()) digit;
  end

  // ----------------------------------------------------------------------------
  // Output checks against the model
  // ----------------------------------------------------------------------------

  bit checking = 0;

  task automatic compare_outputs(input string where);
    check(dout === expect_dout, $sformatf("%s dout %b, expected %b", where, dout, expect_dout));
    check(dvalid === expect_dvalid, $sformatf("%s dvalid %b, expected %b", where, dvalid, expect_dvalid));
    check(track === expect_track, $sformatf("%s track %b, expected %b", where, track, expect_track));
    check(sign_decision === expect_sign, $sformatf("%s sign_decision %b, expected %b", where, sign_decision, expect_sign));
    check(nulling === expect_nulling, $sformatf("%s nulling %b, expected %b", where, nulling, expect_nulling));
    check(output_short === expect_short, $sformatf("%s output_short %b, expected %b", where, output_short, expect_short));
    check(cmfb_preset === expect_preset, $sformatf("%s cmfb_preset %b, expected %b", where, cmfb_preset, expect_preset));
  endtask

  always @(clk) if (checking) begin
    #CHECK_DELAY_NS;
    compare_outputs($sformatf("cycle %0d%s", model_cycle, clk ? " P1" : " P2"));
  end

  always @(pd) if (checking) begin
    #0.2;
    compare_outputs(pd ? "after PD rise" : "after PD fall");
  end

  // Code changes only at the rising edge and DVALID only at the falling edge,
  // apart from the asynchronous reset.
  realtime dout_changed_at = 0.0;

  always @(dout) begin
    dout_changed_at = $realtime;
    if (checking && !pd) check(clk === 1'b1 && $realtime == rise_at, "dout changed away from a rising edge");
  end

  always @(dvalid) if (checking && !pd) check(clk === 1'b0 && $realtime == fall_at, "dvalid changed away from a falling edge");

  // ----------------------------------------------------------------------------
  // Codes read at DVALID, setup and wake
  // ----------------------------------------------------------------------------

  int      codes_read = 0;
  int      region_hits[REGIONS];
  int      low_end_hits = 0, high_end_hits = 0;
  bit      wake_pending = 0, preset_pending = 0;
  realtime released_at = 0.0;
  realtime setup_least_ns = 1.0e9, wake_most_ns = 0.0, preset_least_ns = 1.0e9;
  int      wakes = 0;

  always @(posedge dvalid) if (checking) begin
    codes_read++;
    if ($realtime - dout_changed_at < setup_least_ns) setup_least_ns = $realtime - dout_changed_at;
    check($realtime - dout_changed_at >= SETUP_MIN_NS,
          $sformatf("dout stable %0.3f ns before dvalid", $realtime - dout_changed_at));
    check(dout === 10'(reported.expected), $sformatf("code %0d read, expected %0d (kind %0d)", dout, reported.expected,
                                                     reported.kind));
    if (dout === 10'(reported.expected)) begin
      region_hits[reported.expected / 64]++;
      if (reported.over_range && reported.expected == 0) low_end_hits++;
      if (reported.over_range && reported.expected == 1023) high_end_hits++;
    end
    if (wake_pending) begin
      wakes++;
      if ($realtime - released_at > wake_most_ns) wake_most_ns = $realtime - released_at;
      check($realtime - released_at <= WAKE_MAX_NS,
            $sformatf("first dvalid %0.3f ns after release", $realtime - released_at));
    end
    wake_pending = 0;
  end

  always @(negedge cmfb_preset) if (checking && !pd && preset_pending) begin
    if ($realtime - released_at < preset_least_ns) preset_least_ns = $realtime - released_at;
    check($realtime - released_at >= PRESET_MIN_NS,
          $sformatf("cmfb_preset ended %0.3f ns after release", $realtime - released_at));
    preset_pending = 0;
  end

  task automatic assert_pd();
    if (wake_pending && $realtime - released_at > WAKE_MAX_NS) check(0, "no dvalid within 11.5 cycles of release");
    wake_pending   = 0;
    preset_pending = 0;
    pd             = 1'b1;
  endtask

  task automatic release_pd();
    pd             = 1'b0;
    released_at    = $realtime;
    wake_pending   = 1;
    preset_pending = 1;
  endtask

  // ----------------------------------------------------------------------------
  // Stimulus timing
  // ----------------------------------------------------------------------------

  // Points of a cycle: 1 ns before and after each edge, and the middle of each phase
  task automatic wait_point(input int point);
    case (point)
      0: begin @(negedge clk); #(LOW_NS - 1.0); end
      1: begin @(posedge clk); #1.0; end
      2: begin @(posedge clk); #(HIGH_NS / 2); end
      3: begin @(posedge clk); #(HIGH_NS - 1.0); end
      4: begin @(negedge clk); #1.0; end
      default: begin @(negedge clk); #(LOW_NS / 2); end
    endcase
  endtask

  task automatic wait_cycle(input int cycle);
    int edge_count = 0;
    do begin
      @(posedge clk);
      #0.5;
      edge_count++;
    end while (!(model_running && model_cycle == cycle) && edge_count <= CYCLES);
    check(model_running && model_cycle == cycle, $sformatf("model never reached cycle %0d", cycle));
  endtask

  task automatic run_conversions(input int count);
    repeat (count * CYCLES) @(posedge clk);
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  int unsigned seed;

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    $display("seed = %0d", seed);
    void'($urandom(seed));

    // Power-up
    #1.0 pd = 1'b1;
    checking = 1;
    repeat (3) @(posedge clk);
    wait_point(1);
    release_pd();

    // Conversions at each latch skew
    skew_mode = SKEW_NOMINAL;
    run_conversions(BLOCK_CONVERSIONS);
    skew_mode = SKEW_LATE;
    run_conversions(BLOCK_CONVERSIONS);
    skew_mode = SKEW_EARLY;
    run_conversions(BLOCK_CONVERSIONS);
    skew_mode = SKEW_RANDOM;
    run_conversions(BLOCK_CONVERSIONS);

    // PD asserted and released at every point of the cycle, in every cycle
    for (int scenario = 0; scenario < PD_SCENARIOS; scenario++) begin
      wait_cycle(scenario % CYCLES);
      wait_point(scenario % 6);
      assert_pd();
      repeat (scenario % 3 == 0 ? 0 : scenario % 3 == 1 ? 1 : 3) @(posedge clk);
      wait_point((scenario / 6) % 6);
      release_pd();
      repeat (CYCLES + 2) @(posedge clk);
      run_conversions(1 + scenario % 2);
    end
    checking = 0;

    // Conversions and coverage
    check(codes_expected >= 4 * BLOCK_CONVERSIONS, $sformatf("model finished %0d conversions", codes_expected));
    check(wakes == PD_SCENARIOS + 1, $sformatf("%0d of %0d releases gave a code", wakes, PD_SCENARIOS + 1));
    check(codes_read == codes_expected, $sformatf("%0d codes read, %0d expected", codes_read, codes_expected));
    for (int region = 0; region < REGIONS; region++)
      check(region_hits[region] > 0, $sformatf("no code read in %0d to %0d", 64 * region, 64 * region + 63));
    check(low_end_hits > 0, "no over-range input read as code 0");
    check(high_end_hits > 0, "no over-range input read as code 1023");

    $display("codes_read = %0d", codes_read);
    $display("over_range_reads = %0d %0d", low_end_hits, high_end_hits);
    $display("releases_with_code = %0d", wakes);
    $display("release_to_dvalid_most_ns = %0.3f", wake_most_ns);
    $display("release_to_preset_end_least_ns = %0.3f", preset_least_ns);
    $display("dout_setup_least_ns = %0.3f", setup_least_ns);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
