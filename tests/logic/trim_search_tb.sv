// Threshold search testbench

`timescale 1ns / 1ps

module trim_search_tb;

  localparam real TARGET = 1500.0;          // e-
  localparam real NOMINAL_LSB = 134.0;      // e- per code at the target, typical corner
  localparam real CODE0_MEAN = 487.0;       // e-, untrimmed threshold at code 0, typical corner
  localparam real CODE0_SIGMA = 180.0;
  localparam real LSB_SIGMA = 0.05;         // of the pixel's LSB
  localparam real UNIT_SIGMA = 0.05;        // of one DAC unit
  localparam real WATCH_NS = 500.0;
  localparam int STEP_CYCLES = 25;          // 1 us settle, 500 ns strobe, 1 us recovery
  localparam int SEARCH_CYCLES = 4 * STEP_CYCLES;
  localparam int TIMEOUT_CYCLES = 110;
  localparam int IDLE_CYCLES = 5;
  localparam int RANDOM_PIXELS = 300;
  localparam int EVEN_PIXELS = 100;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic stray = 1'b0;
  logic pixel_out;
  logic out;
  logic [3:0] code;
  logic inj, busy, done;

  integer seed = 7919;
  int failures = 0;
  int searches = 0;
  int strobes = 0;
  int expected = 8;
  bit even = 1'b0;
  string case_name = "reset";
  realtime strobe_rise = 0.0;

  always #50 clk = ~clk;

  assign out = pixel_out | stray;

  trim_search dut (.clk, .rst_n, .start, .out, .code, .inj, .busy, .done);
  pixel #(.TARGET(TARGET)) sensor (.inj, .code, .out(pixel_out));

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s: %s (at %0.0f ns)", case_name, message, $realtime);
  endtask

  // load a pixel's table

  task automatic load(input real code0, input real s0, input real s1, input real s2, input real s3,
                      input real lsb, input real delay);
    sensor.threshold_code0 = code0;
    sensor.step0 = s0;
    sensor.step1 = s1;
    sensor.step2 = s2;
    sensor.step3 = s3;
    sensor.lsb = lsb;
    sensor.delay = delay;
    even = 1'b0;
  endtask

  task automatic load_even(input real code0, input real lsb, input real delay);
    load(code0, lsb, 2.0 * lsb, 4.0 * lsb, 8.0 * lsb, lsb, delay);
    even = 1'b1;
  endtask

  function automatic real gauss();
    return $dist_normal(seed, 0, 1000) / 1000.0;
  endfunction

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * $dist_uniform(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic bit monotonic();
    for (int c = 1; c < 16; c++)
      if (sensor.threshold(c) <= sensor.threshold(c - 1)) return 1'b0;
    return 1'b1;
  endfunction

  // Draw offset and steps with mismatch. Bit k has 2^k DAC units, each with its own error, and a
  // pixel that is not monotonic is drawn again.
  task automatic load_random();
    real lsb;
    do begin
      lsb = NOMINAL_LSB * (1.0 + LSB_SIGMA * gauss());
      load(CODE0_MEAN + CODE0_SIGMA * gauss(),
           lsb * (1.0 + UNIT_SIGMA * gauss()),
           lsb * (2.0 + UNIT_SIGMA * $sqrt(2.0) * gauss()),
           lsb * (4.0 + UNIT_SIGMA * 2.0 * gauss()),
           lsb * (8.0 + UNIT_SIGMA * $sqrt(8.0) * gauss()),
           NOMINAL_LSB, uniform(20.0, 80.0));
    end while (!monotonic());
  endtask

  // work out the expected code

  function automatic int expected_code();
    int best = 0;
    for (int c = 0; c < 16; c++)
      if (sensor.threshold(c) < sensor.charge()) best = c;
    return best;
  endfunction

  function automatic real distance(input int trial);
    real difference = sensor.threshold(trial) - TARGET;
    return difference < 0.0 ? -difference : difference;
  endfunction

  // Only where the thresholds are evenly spaced is the last code that fires also the code nearest
  // the target. A tie allows either code.
  task automatic check_nearest();
    int nearest = expected;
    for (int c = 0; c < 16; c++)
      if (distance(c) < distance(nearest) - 1.0e-6) nearest = c;
    if (nearest != expected) fail($sformatf("code %0d is not the nearest to %0.0f e- (code %0d is)", expected, TARGET, nearest));
  endtask

  function automatic logic [3:0] trial_code(input int step);
    int bit_index = 3 - step;
    return ((expected >> (bit_index + 1)) << (bit_index + 1)) | (1 << bit_index);
  endfunction

  // watch every strobe

  always @(posedge inj) begin
    strobe_rise = $realtime;
    if (!busy) fail("inj rose while not busy");
    else if (strobes > 3) fail("more than four strobes");
    else if (code !== trial_code(strobes))
      fail($sformatf("strobe %0d on code %0d, expected trial code %0d", strobes + 1, code, trial_code(strobes)));
    strobes++;
  end

  always @(negedge inj)
    if (rst_n && $realtime - strobe_rise != WATCH_NS)
      fail($sformatf("strobe %0.0f ns wide", $realtime - strobe_rise));

  always @(code)
    if (inj && rst_n) fail("code changed during the strobe");

  task automatic stray_pulse();
    stray = 1'b1;
    #30 stray = 1'b0;
  endtask

  task automatic begin_search(input string name);
    case_name = name;
    expected = expected_code();
    strobes = 0;
    searches++;
    if (even) check_nearest();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    if (busy !== 1'b1 || done !== 1'b0) fail($sformatf("busy %b, done %b after start", busy, done));
  endtask

  // Run one search and check code, timing, busy and done. restart_at raises start again that many
  // clocks into the search, and strays puts two out pulses before every strobe.
  task automatic search(input string name, input int restart_at = 0, input bit strays = 1'b0);
    int cycles = 1;
    bit done_early = 1'b0;
    bit idle_ok = 1'b1;
    logic [3:0] result;
    begin_search(name);

    while (busy === 1'b1 && cycles <= TIMEOUT_CYCLES) begin
      if (done !== 1'b0) done_early = 1'b1;
      start = (cycles == restart_at);
      if (strays && ((cycles - 1) % STEP_CYCLES == 2 || (cycles - 1) % STEP_CYCLES == 9)) stray_pulse();
      @(negedge clk) cycles++;
    end
    start = 1'b0;

    if (done_early) fail("done while busy");
    if (busy !== 1'b0) fail($sformatf("still busy after %0d clocks", TIMEOUT_CYCLES));
    else if (cycles - 1 != SEARCH_CYCLES) fail($sformatf("search took %0d clocks, not %0d", cycles - 1, SEARCH_CYCLES));
    if (done !== 1'b1) fail("done not raised at the end");
    if (code !== expected) fail($sformatf("code %0d, expected %0d", code, expected));
    if (strobes != 4) fail($sformatf("%0d strobes", strobes));

    result = code;
    repeat (IDLE_CYCLES) @(negedge clk)
      if (busy !== 1'b0 || done !== 1'b1 || inj !== 1'b0 || code !== result) idle_ok = 1'b0;
    if (!idle_ok) fail("busy, done, inj or code moved after the search");
  endtask

  task automatic check_reset_state(input string when);
    if (code !== 4'd8 || inj !== 1'b0 || busy !== 1'b0 || done !== 1'b0)
      fail($sformatf("%s: code %b, inj %b, busy %b, done %b", when, code, inj, busy, done));
  endtask

  // Start a search and assert reset after cycle clocks and a further offset in ns.
  task automatic reset_during_search(input string name, input int cycle, input real offset);
    begin_search(name);
    repeat (cycle - 1) @(negedge clk);
    #(offset);
    if (busy !== 1'b1) fail("the search ended before the reset");
    rst_n = 1'b0;
    #1 check_reset_state("in reset");
    repeat (3) @(negedge clk) check_reset_state("in reset");
    #37 rst_n = 1'b1;
    repeat (STEP_CYCLES) @(negedge clk) check_reset_state("after reset");
  endtask

  initial begin
    real code0, lsb;

    // release reset between clock edges
    #237 rst_n = 1'b1;
    repeat (2) @(negedge clk) check_reset_state("after reset");

    // check the named pixels
    load_even(1480.0, 90.0, 50.0);
    search("nearest code 0");
    load_even(1700.0, 90.0, 50.0);
    search("every threshold above the charge");
    load_even(160.0, 90.0, 50.0);
    search("nearest code 15");
    load_even(300.0, 60.0, 50.0);
    search("every threshold below the target");
    load_even(CODE0_MEAN, NOMINAL_LSB, 20.0);
    search("typical pixel, fast comparator");

    // A search that keeps the last code firing at 1500 e- would end on code 7 here.
    load_even(790.0, 90.0, 50.0);
    if (sensor.threshold(7) != 1420.0 || sensor.threshold(8) != 1510.0) fail("the 1420/1510 e- table is wrong");
    search("1420 e- at code 7, 1510 e- at code 8");

    // check pulses late in the strobe
    load_even(CODE0_MEAN, NOMINAL_LSB, 430.0);
    search("pulse 430 ns into the strobe");
    load_even(CODE0_MEAN, NOMINAL_LSB, 470.0);
    search("pulse 470 ns into the strobe");
    load_even(160.0, 90.0, 495.0);
    search("nearest code 15, pulse 495 ns into the strobe");
    load_even(790.0, 90.0, 470.0);
    search("1420/1510 e- pixel, pulse 470 ns into the strobe");

    // check that stray pulses before the strobe do not count
    load_even(1700.0, 90.0, 50.0);
    stray_pulse();
    search("stray pulses, no code fires", 0, 1'b1);
    load_even(CODE0_MEAN, NOMINAL_LSB, 50.0);
    search("stray pulses, typical pixel", 0, 1'b1);
    load_even(850.0, 134.0, 60.0);
    search("stray pulses, code 5", 0, 1'b1);

    // check that start while busy is ignored
    load_even(CODE0_MEAN, NOMINAL_LSB, 50.0);
    search("start while settling", 5);
    search("start during the strobe", 12);
    search("start during recovery", 20);
    search("start in the third step", 60);
    search("start on the last clock", SEARCH_CYCLES);

    // assert reset in the middle of a search, then search again
    load_even(160.0, 90.0, 50.0);
    reset_during_search("reset while settling", 5, 23.0);
    search("search after a reset while settling");
    reset_during_search("reset before the pulse", 10, 80.0);
    search("search after a reset before the pulse");
    reset_during_search("reset with the pulse caught", 13, 17.0);
    search("search after a reset with the pulse caught");
    load_even(1700.0, 90.0, 50.0);
    search("search after a reset with the pulse caught, no code fires");
    load_even(160.0, 90.0, 50.0);
    reset_during_search("reset with the flag synchronised", 17, 33.0);
    load_even(CODE0_MEAN, NOMINAL_LSB, 50.0);
    search("search after a reset with the flag synchronised");
    reset_during_search("reset with the bit decided", 24, 10.0);
    search("search after a reset with the bit decided");
    reset_during_search("reset in the last clock", SEARCH_CYCLES - 1, 61.0);
    search("search after a reset in the last clock");

    // sweep the offset of an evenly spaced pixel across all codes
    for (code0 = TARGET - 16.5 * NOMINAL_LSB; code0 < TARGET + 1.5 * NOMINAL_LSB; code0 += 23.0) begin
      load_even(code0, NOMINAL_LSB, 50.0);
      search($sformatf("even pixel, %0.0f e- at code 0", code0));
    end

    // search random evenly spaced pixels
    for (int n = 0; n < EVEN_PIXELS; n++) begin
      lsb = uniform(60.0, 160.0);
      load_even(uniform(TARGET - 17.0 * lsb, TARGET + 2.0 * lsb), lsb, uniform(20.0, 80.0));
      search($sformatf("random even pixel %0d", n));
    end

    // search random pixels with mismatch
    for (int n = 0; n < RANDOM_PIXELS; n++) begin
      load_random();
      search($sformatf("random pixel %0d", n));
    end

    $display("searches: %0d", searches);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // Stop a bench that hangs. It then prints no final line.
  initial begin
    #50_000_000;
    $display("watchdog: the bench did not finish in 50 ms of simulated time");
    $finish(0);
  end

endmodule
