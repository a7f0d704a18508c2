// Behavioural pixel for the search benches

`timescale 1ns / 1ps

module pixel #(
    parameter real TARGET = 1500.0,     // e-
    parameter real PULSE_WIDTH = 50.0   // ns
) (
    input  logic       inj,
    input  logic [3:0] code,
    output logic       out
);

  // The testbench loads these for every pixel. Thresholds are in electrons of injected charge.
  real threshold_code0 = 487.0;
  real step0 = 134.0;
  real step1 = 268.0;
  real step2 = 536.0;
  real step3 = 1072.0;
  real lsb = 134.0;      // nominal step of code bit 0, sets the injected charge
  real delay = 50.0;     // ns from the rising edge of inj to out

  function automatic real threshold(input logic [3:0] trial);
    return threshold_code0 + trial[0] * step0 + trial[1] * step1 + trial[2] * step2 + trial[3] * step3;
  endfunction

  // Inject half an LSB above the target, so the last code that fires is the one nearest the target.
  function automatic real charge();
    return TARGET + lsb / 2.0;
  endfunction

  initial out = 1'b0;

  // fire once on the rising edge of the strobe
  always @(posedge inj)
    if (charge() > threshold(code)) begin
      out <= #(delay) 1'b1;
      out <= #(delay + PULSE_WIDTH) 1'b0;
    end

endmodule
