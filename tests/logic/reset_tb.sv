// Threshold search reset test

`timescale 1ns / 1ps

module reset_tb;

  localparam int TIMEOUT_CYCLES = 120;

  logic clk = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic noise = 1'b0;
  logic checking = 1'b0;
  logic pixel_out;
  logic out;
  logic [3:0] code;
  logic inj, busy, done;

  int unknowns = 0;
  int checks = 0;
  int reports = 0;

  always #50 clk = ~clk;

  assign out = pixel_out | noise;

  trim_search dut (.clk, .rst_n, .start, .out, .code, .inj, .busy, .done);
  pixel sensor (.inj, .code, .out(pixel_out));

  // Count the output bits that are X or Z. Only the first few checks that find one are printed.
  task automatic check(input string when);
    logic [6:0] outputs = {code, inj, busy, done};
    int found = 0;
    for (int k = 0; k < 7; k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) found++;
    checks++;
    unknowns += found;
    if (found && reports++ < 10)
      $display("UNKNOWN %s at %0.0f ns: code %b, inj %b, busy %b, done %b", when, $realtime, code, inj, busy, done);
  endtask

  // check shortly after every clock edge
  always @(clk)
    if (checking) #1 check(rst_n === 1'b0 ? "in reset" : "after reset");

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic wait_for_done();
    int cycles = 0;
    while (done !== 1'b1 && cycles < TIMEOUT_CYCLES) @(negedge clk) cycles++;
    if (done !== 1'b1) $display("note: the search did not end in %0d clocks", TIMEOUT_CYCLES);
  endtask

  initial begin
    // assert reset from power-up with start and out toggling
    checking = 1'b1;
    #5 rst_n = 1'b0;
    #1 check("at reset");
    fork
      repeat (40) #23 noise = ~noise;
      repeat (12) #71 start = ~start;
    join
    noise = 1'b0;
    start = 1'b0;

    // release between clock edges and run a whole search
    #37 rst_n = 1'b1;
    repeat (3) @(negedge clk);
    pulse_start();
    wait_for_done();
    repeat (3) @(negedge clk);

    // assert reset during the strobe of the second step, then search again
    pulse_start();
    repeat (36) @(negedge clk);
    #13 rst_n = 1'b0;
    #1 check("at reset");
    fork
      repeat (10) #23 noise = ~noise;
      #170 start = 1'b1;
    join
    noise = 1'b0;
    start = 1'b0;
    #61 rst_n = 1'b1;
    repeat (3) @(negedge clk);
    pulse_start();
    wait_for_done();
    repeat (3) @(negedge clk);

    checking = 1'b0;
    #2;
    $display("checks: %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

  // Stop a test that hangs. It then prints no final line.
  initial begin
    #1_000_000;
    $display("watchdog: the test did not finish in 1 ms of simulated time");
    $finish(0);
  end

endmodule
