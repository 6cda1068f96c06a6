// ======================================================================
// reset_bench.sv  Unknown outputs of the conversion logic around reset
// ======================================================================

`timescale 1ns/1ps

module reset_bench;

  localparam real HALF_NS      = 31.25;
  localparam int  WATCH_CYCLES = 40;

  // ----------------------------------------------------------------
  // Logic under test
  // ----------------------------------------------------------------

  logic       clk, rst_n, mode, cmpp, cmpn;
  logic       smp, cmp_clk, quiet, valid;
  logic [8:0] dp, dn;
  logic [9:0] data;

  sar_logic logic_core (
    .clk(clk), .rst_n(rst_n), .mode(mode), .cmpp(cmpp), .cmpn(cmpn),
    .smp(smp), .cmp_clk(cmp_clk), .quiet(quiet), .dp(dp), .dn(dn), .data(data), .valid(valid)
  );

  // ----------------------------------------------------------------
  // Unknown outputs
  // ----------------------------------------------------------------

  integer unknowns = 0;
  integer checks   = 0;

  task automatic check(input string phase);
    checks = checks + 1;
    if ($isunknown(smp))     report("smp",     phase, $sformatf("%b", smp));
    if ($isunknown(cmp_clk)) report("cmp_clk", phase, $sformatf("%b", cmp_clk));
    if ($isunknown(quiet))   report("quiet",   phase, $sformatf("%b", quiet));
    if ($isunknown(dp))      report("dp",      phase, $sformatf("%b", dp));
    if ($isunknown(dn))      report("dn",      phase, $sformatf("%b", dn));
    if ($isunknown(data))    report("data",    phase, $sformatf("%b", data));
    if ($isunknown(valid))   report("valid",   phase, $sformatf("%b", valid));
  endtask

  task automatic report(input string name, input string phase, input string value);
    unknowns = unknowns + 1;
    $display("unknown: %0.3f us  %s is %s %s", $realtime / 1000.0, name, value, phase);
  endtask

  // Both clock phases of each cycle, 1 ns after each edge
  task automatic watch(input int cycles, input string phase);
    repeat (2 * cycles) begin
      @(clk);
      #(1.0) check(phase);
    end
  endtask

  // ----------------------------------------------------------------
  // Clock and comparator
  // ----------------------------------------------------------------

  bit clock_on = 1'b0;

  initial begin
    clk = 1'bx;
    wait (clock_on);
    clk = 1'b0;
    forever #(HALF_NS) clk = !clk;
  end

  // Decisions from a fixed seed, 3 ns into each evaluation
  integer seed = 7;

  always @(posedge cmp_clk) begin
    #(3.0);
    cmpp = $random(seed) & 1;
    cmpn = !cmpp;
  end

  // ----------------------------------------------------------------
  // Expected cycle
  // ----------------------------------------------------------------

  // Counted by the bench, so that a broken sequencer cannot stall the
  // scenario. The second rising edge after release starts cycle 0.
  integer edges_since_release = 0;

  always @(negedge rst_n) edges_since_release = 0;

  always @(posedge clk)
    if (rst_n === 1'b1) edges_since_release = edges_since_release + 1;

  task automatic to_cycle(input int target);
    @(negedge clk);
    while (edges_since_release < 2 || (edges_since_release - 2) % 16 != target) @(negedge clk);
  endtask

  // ----------------------------------------------------------------
  // Scenario
  // ----------------------------------------------------------------

  task automatic release_and_watch(input string name);
    @(negedge clk) rst_n = 1'b1;
    watch(WATCH_CYCLES, {"after release ", name});
  endtask

  initial begin
    {rst_n, mode, cmpp, cmpn} = 4'bxxxx;

    // At power-up, every input unknown. The #0 lets every process of
    // the logic reach its event control first, so that the fall of
    // RST_N from x is seen.
    #0 rst_n = 1'b0;
    #(1.0) check("at power-up assertion, clock unknown");
    repeat (4) #(HALF_NS) check("at power-up assertion, clock unknown");

    // Inputs become known under reset
    clock_on = 1'b1;
    watch(2, "in reset, inputs unknown");
    mode = 1'b0;
    cmpp = 1'b0;
    cmpn = 1'b1;
    watch(4, "in reset");
    release_and_watch("from power-up");

    // Asynchronous assertion in the decision phase
    to_cycle(9);
    #(10.0) rst_n = 1'b0;
    #(1.0) check("just after assertion in a decision");
    watch(4, "after assertion in a decision");
    release_and_watch("from a decision");

    // Asynchronous assertion while tracking, quiet mode requested
    mode = 1'b1;
    to_cycle(2);
    #(7.0) rst_n = 1'b0;
    #(1.0) check("just after assertion while tracking");
    watch(4, "after assertion while tracking");
    release_and_watch("from tracking");

    // Pulse shorter than a clock phase, in a decision
    to_cycle(12);
    #(5.0) rst_n = 1'b0;
    #(1.0) check("during a short pulse");
    #(10.0) rst_n = 1'b1;
    watch(WATCH_CYCLES, "after a short pulse");

    $display("checks made: %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
