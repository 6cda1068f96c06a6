// ======================================================================
// logic_bench.sv  Self-checking conversion logic bench with the model
// ======================================================================

`timescale 1ns/1ps

module logic_bench;

  localparam real COMMON_MODE   = 0.6;
  localparam real LSB_V         = 1.2 / 512.0;
  localparam real FULL_SCALE_V  = 1.2;
  localparam real FAST_HALF_NS  = 31.25;
  localparam real QUIET_HALF_NS = 250.0;
  localparam real DRIVE_NS      = 5.0;
  localparam real CHECK_NS      = 1.0;
  localparam int  FAST_RAMP     = 2400;
  localparam int  QUIET_RAMP    = 600;
  localparam real TIME_LIMIT_NS = 20.0e6;

  // A code may differ from the round-down of the ideal code by one. With
  // the nominal parameters (no noise, offset or mismatch) the model errs
  // only by quantisation and tracking. A track step settles to 1 nV, and
  // an input on a code edge may land on either side, because a zero
  // margin decides low and the weights are summed in floating point.
  localparam int  CODE_SLACK    = 1;

  real levels [8] = '{-0.9775, -0.8033, -0.4622, -0.0202, 0.2416, 0.5738, 0.7379, 1.0122};

  // ----------------------------------------------------------------
  // Clock, reset, mode
  // ----------------------------------------------------------------

  logic clk   = 1'b0;
  logic rst_n = 1'b0;
  logic mode  = 1'b0;
  real  half_ns = FAST_HALF_NS;

  initial forever #(half_ns) clk = !clk;

  // ----------------------------------------------------------------
  // Converter: logic and analog model
  // ----------------------------------------------------------------

  logic       smp, cmp_clk, quiet, valid;
  logic [9:0] data;
  real        vinp = COMMON_MODE;
  real        vinn = COMMON_MODE;

  converter_model converter (
    .clk(clk), .rst_n(rst_n), .mode(mode), .vinp(vinp), .vinn(vinn),
    .data(data), .valid(valid), .smp(smp), .cmp_clk(cmp_clk), .quiet(quiet)
  );

  // ----------------------------------------------------------------
  // Failures
  // ----------------------------------------------------------------

  integer failures = 0;
  integer codes_checked = 0;
  integer codes_planned = 0;

  task automatic fail(input string message);
    failures = failures + 1;
    $display("failure: %0.3f us  %s", $realtime / 1000.0, message);
  endtask

  // ----------------------------------------------------------------
  // Reference sequence
  // ----------------------------------------------------------------

  // Kept apart from the RTL: the second rising edge after RST_N rises
  // starts cycle 0, and every conversion after that takes 16 cycles.
  bit     running = 1'b0;
  integer release_edges = 0;
  integer cycle = 0;
  integer conversions = 0;
  event   conversion_start;

  always @(negedge rst_n) begin
    running       = 1'b0;
    release_edges = 0;
  end

  always @(posedge clk)
    if (rst_n) begin
      if (!running) begin
        release_edges = release_edges + 1;
        if (release_edges == 2) begin
          running     = 1'b1;
          cycle       = 0;
          conversions = 1;
          -> conversion_start;
        end
      end
      else begin
        cycle = (cycle + 1) % 16;
        if (cycle == 0) begin
          conversions = conversions + 1;
          -> conversion_start;
        end
      end
    end

  // ----------------------------------------------------------------
  // Input driver
  // ----------------------------------------------------------------

  // Each conversion takes the next queued input, 5 ns into its cycle 0,
  // and holds it to the next cycle 0. With nothing queued the last input
  // is converted again, and still checked.
  real    pending_volt  [$];
  string  pending_label [$];
  real    expected_volt [$];
  string  expected_label[$];
  bit     expected_quiet[$];
  real    volt = 0.0;
  string  label = "idle";
  bit     conversion_quiet = 1'b0;

  // quiet follows MODE at the end of cycle 0, so cycle 0 still shows the
  // previous conversion's load.
  bit     quiet_before = 1'b0;

  always @(conversion_start) begin
    quiet_before     = conversion_quiet;
    conversion_quiet = mode;
    #(DRIVE_NS);
    if (pending_volt.size() > 0) begin
      volt  = pending_volt.pop_front();
      label = pending_label.pop_front();
    end
    else label = "idle";
    vinp = COMMON_MODE + volt / 2.0;
    vinn = COMMON_MODE - volt / 2.0;
    expected_volt.push_back(volt);
    expected_label.push_back(label);
    expected_quiet.push_back(conversion_quiet);
  end

  // A conversion in flight when reset is asserted is dropped.
  always @(negedge rst_n) begin
    conversion_quiet = 1'b0;
    expected_volt.delete();
    expected_label.delete();
    expected_quiet.delete();
  end

  // ----------------------------------------------------------------
  // Checks after every falling edge
  // ----------------------------------------------------------------

  function automatic int ideal_code(input real differential);
    real position;
    position = $floor(differential / LSB_V) + 512.0;
    if (position < 0.0)    return 0;
    if (position > 1023.0) return 1023;
    return $rtoi(position);
  endfunction

  function automatic string mode_name(input bit is_quiet);
    return is_quiet ? "quiet" : "fast";
  endfunction

  // Sampled 1 ns after the edge, because cmp_clk follows the clock
  // through a gate and would be read before it falls.
  always @(negedge clk) begin
    bit want_valid, want_smp, want_cmp_clk, want_quiet;

    #(CHECK_NS);
    want_valid   = running && cycle == 0 && conversions > 1;
    want_smp     = running && cycle <= 5;
    want_cmp_clk = running && cycle >= 6;
    want_quiet   = running && (cycle == 0 ? quiet_before : conversion_quiet);

    // VALID timing
    if (valid !== want_valid)
      fail($sformatf("VALID is %b in cycle %0d, expected %b", valid, cycle, want_valid));

    // Sampling and decision phases
    if (smp !== want_smp)
      fail($sformatf("smp is %b in cycle %0d, expected %b", smp, cycle, want_smp));
    if (cmp_clk !== want_cmp_clk)
      fail($sformatf("cmp_clk is %b in cycle %0d, expected %b", cmp_clk, cycle, want_cmp_clk));

    // Comparator mode
    if (quiet !== want_quiet)
      fail($sformatf("quiet is %b in cycle %0d, expected %b (%s mode)", quiet, cycle, want_quiet,
                     mode_name(want_quiet)));

    // Code
    if (valid === 1'b1) begin
      if (expected_volt.size() == 0)
        fail($sformatf("VALID with code %0d and no conversion in flight", data));
      else begin
        real   differential;
        string name;
        bit    was_quiet;
        int    expected, error;
        differential = expected_volt.pop_front();
        name         = expected_label.pop_front();
        was_quiet    = expected_quiet.pop_front();
        expected     = ideal_code(differential);
        error        = $signed({1'b0, data}) - expected;
        codes_checked = codes_checked + 1;
        if ($isunknown(data) || error > CODE_SLACK || error < -CODE_SLACK)
          fail($sformatf("%s, %s mode: code %0d for %.5f V, expected %0d +-%0d", name, mode_name(was_quiet),
                         data, differential, expected, CODE_SLACK));
      end
    end
  end

  // ----------------------------------------------------------------
  // Scenario helpers
  // ----------------------------------------------------------------

  task automatic queue_input(input real differential, input string name);
    pending_volt.push_back(differential);
    pending_label.push_back(name);
    codes_planned = codes_planned + 1;
  endtask

  task automatic queue_levels(input string name);
    foreach (levels[index]) queue_input(levels[index], $sformatf("%s level %0d", name, index + 1));
  endtask

  task automatic queue_ramp(input string name, input int steps);
    for (int step = 0; step < steps; step++)
      queue_input(-FULL_SCALE_V + 2.0 * FULL_SCALE_V * step / (steps - 1), $sformatf("%s ramp step %0d", name, step));
  endtask

  // Returns on the falling edge in the given cycle of the conversion
  // that took the last queued input.
  task automatic last_queued_at(input int target);
    @(negedge clk);
    while (pending_volt.size() > 0 || !(running && cycle == target)) @(negedge clk);
  endtask

  // The last queued code is checked after the falling edge 16 cycles on.
  task automatic drain();
    last_queued_at(0);
    repeat (16) @(negedge clk);
    #(2.0 * CHECK_NS);
  endtask

  // ----------------------------------------------------------------
  // Scenario
  // ----------------------------------------------------------------

  initial begin
    #(200.0);
    @(negedge clk) rst_n = 1'b1;

    // Fast mode
    queue_levels("fast");
    queue_ramp("fast", FAST_RAMP);

    // Reset in the middle of a conversion
    queue_input(0.3333, "dropped by reset");
    last_queued_at(9);
    codes_planned = codes_planned - 1;
    #(10.0) rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    queue_input(-0.5511, "first after reset");
    queue_levels("after reset");

    // Into quiet mode: clock down first, then MODE. The clock changes in
    // cycle 2, where a new period only stretches or shortens tracking.
    last_queued_at(2);
    half_ns = QUIET_HALF_NS;
    queue_levels("fast at 2 MHz");
    last_queued_at(8);
    mode = 1'b1;
    queue_levels("quiet");
    queue_ramp("quiet", QUIET_RAMP);

    // Reset in quiet mode: the first conversion after it is quiet too
    queue_input(-0.2222, "dropped by reset in quiet mode");
    last_queued_at(9);
    codes_planned = codes_planned - 1;
    #(10.0) rst_n = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    queue_input(0.4444, "first after reset in quiet mode");

    // Out of quiet mode: MODE first, two conversions at 2 MHz, then the clock
    last_queued_at(8);
    mode = 1'b0;
    queue_input(0.1234, "fast at 2 MHz 1");
    queue_input(-0.8765, "fast at 2 MHz 2");
    queue_input(0.6543, "fast after clock up");
    last_queued_at(2);
    half_ns = FAST_HALF_NS;
    queue_levels("fast again");
    drain();

    if (codes_checked < codes_planned)
      fail($sformatf("%0d codes checked out of %0d queued", codes_checked, codes_planned));
    $display("codes checked: %0d", codes_checked);
    $display("bench_failures = %0d", failures);
    $finish;
  end

  initial begin
    #(TIME_LIMIT_NS);
    $fatal(1, "the scenario did not finish in %0.1f ms", TIME_LIMIT_NS / 1.0e6);
  end

endmodule
