// ==============================================================================
// ronta_control_cosim.sv  Vector ports of the control logic for d_cosim
// ==============================================================================

`timescale 1ns / 1ps

module ronta_control_cosim (
    input  logic [5:0]  inputs,
    output logic [15:0] outputs
);

  // PD is already high when the co-simulation starts, so its level reaches the
  // logic as an event 10 ps in, where the asynchronous resets see it.
  logic power_down;

  assign #0.01 power_down = inputs[4];

  ronta_control control (
      .clk          (inputs[5]),
      .pd           (power_down),
      .digit_a_high (inputs[3]),
      .digit_a_low  (inputs[2]),
      .digit_b_high (inputs[1]),
      .digit_b_low  (inputs[0]),
      .dout         (outputs[15:6]),
      .dvalid       (outputs[5]),
      .track        (outputs[4]),
      .sign_decision(outputs[3]),
      .nulling      (outputs[2]),
      .output_short (outputs[1]),
      .cmfb_preset  (outputs[0])
  );

endmodule
