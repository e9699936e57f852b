// ==============================================================================
// ronta_control_reset_tb.sv  Unknown outputs after power-up in power-down
// ==============================================================================

`timescale 1ns / 1ps

module ronta_control_reset_tb;

  localparam realtime HIGH_NS        = 83.333;
  localparam realtime LOW_NS         = 83.334;
  localparam int      OUTPUTS        = 7;
  localparam int      SLEEP_CYCLES   = 3;
  localparam int      RUNNING_CYCLES = 40;

  // ----------------------------------------------------------------------------
  // Inputs, all driven from time zero
  // ----------------------------------------------------------------------------

  logic       clk = 1'b0;
  logic [3:0] digits = 4'b0110;
  logic       pd_bare;
  logic       pd_wrapped = 1'b1;
  logic [5:0] wrapped_inputs = 6'b010110;

  // A level set at time zero can reach the asynchronous resets before or after they
  // wait for it, so the bare module gets PD as a rise 1 ps in. The wrapper gets a
  // level that is high from the start with no event, as d_cosim presents it.
  initial #0.001 pd_bare = 1'b1;

  always @(clk, pd_wrapped, digits) wrapped_inputs = {clk, pd_wrapped, digits};

  // ----------------------------------------------------------------------------
  // Bare module and d_cosim wrapper
  // ----------------------------------------------------------------------------

  logic [9:0]  dout;
  logic        dvalid, track, sign_decision, nulling, output_short, cmfb_preset;
  logic [15:0] wrapped_outputs;

  ronta_control bare (
      .clk          (clk),
      .pd           (pd_bare),
      .digit_a_high (digits[3]),
      .digit_a_low  (digits[2]),
      .digit_b_high (digits[1]),
      .digit_b_low  (digits[0]),
      .dout         (dout),
      .dvalid       (dvalid),
      .track        (track),
      .sign_decision(sign_decision),
      .nulling      (nulling),
      .output_short (output_short),
      .cmfb_preset  (cmfb_preset)
  );

  ronta_control_cosim wrapped (
      .inputs (wrapped_inputs),
      .outputs(wrapped_outputs)
  );

  // ----------------------------------------------------------------------------
  // Unknown-value checks
  // ----------------------------------------------------------------------------

  function automatic string output_name(input int index);
    case (index)
      0: return "dout";
      1: return "dvalid";
      2: return "track";
      3: return "sign_decision";
      4: return "nulling";
      5: return "output_short";
      default: return "cmfb_preset";
    endcase
  endfunction

  int    bare_unknown[OUTPUTS];
  int    wrapped_unknown[OUTPUTS];
  int    checks = 0;

  task automatic check_outputs(input string where);
    logic [15:0] bare_outputs, mask, bare_bits, wrapped_bits;
    bare_outputs = {dout, dvalid, track, sign_decision, nulling, output_short, cmfb_preset};
    for (int index = 0; index < OUTPUTS; index++) begin
      mask = index == 0 ? 16'hffc0 : 16'h0001 << (6 - index);
      checks += 2;

      // Icarus 13 misreads $isunknown of a masked expression, so the bits are stored first.
      bare_bits    = bare_outputs & mask;
      wrapped_bits = wrapped_outputs & mask;
      if ($isunknown(bare_bits)) begin
        if (bare_unknown[index] == 0)
          $display("UNKNOWN bare %s %s at %0.3f ns", output_name(index), where, $realtime);
        bare_unknown[index]++;
      end
      if ($isunknown(wrapped_bits)) begin
        if (wrapped_unknown[index] == 0)
          $display("UNKNOWN wrapped %s %s at %0.3f ns", output_name(index), where, $realtime);
        wrapped_unknown[index]++;
      end
    end
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------

  // Each clock edge comes a half period after the last, and the outputs are checked 20 ns later.
  task automatic next_edge(input string where);
    #((clk ? HIGH_NS : LOW_NS) - 20.0);
    clk    = !clk;
    digits = digits + 4'd5;
    #20.0;
    check_outputs(where);
  endtask

  initial begin
    int unknown_outputs;

    // Clock stopped low in power-down
    #50.0;
    check_outputs("after reset, clock stopped");

    // Clock running in power-down
    repeat (2 * SLEEP_CYCLES) next_edge("after reset, clock running");

    // Release and three conversions
    pd_bare    = 1'b0;
    pd_wrapped = 1'b0;
    repeat (2 * RUNNING_CYCLES) next_edge("after release");

    unknown_outputs = 0;
    for (int index = 0; index < OUTPUTS; index++)
      unknown_outputs += (bare_unknown[index] > 0) + (wrapped_unknown[index] > 0);
    $display("reset_checks = %0d", checks);
    $display("unknown_outputs_after_reset = %0d", unknown_outputs);
    $finish;
  end

endmodule
