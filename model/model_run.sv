// ======================================================================
// model_run.sv  Model conversions of a sine, a ramp or levels
// ======================================================================

`timescale 1ns/1ps

module model_run;

  localparam real COMMON_MODE = 0.6;
  localparam int  WARM_UP     = 2;

  // ----------------------------------------------------------------
  // Run settings
  // ----------------------------------------------------------------

  string  stimulus, codes_file, levels_file;
  integer samples, cycles, quiet_mode;
  real    amplitude, clock_ns, sample_ns, update_ns;
  real    levels[$];

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus))   $fatal(1, "+stimulus=sine|ramp|levels is missing");
    if (!$value$plusargs("codes=%s", codes_file))    $fatal(1, "+codes=FILE is missing");
    if (!$value$plusargs("quiet=%d", quiet_mode))    quiet_mode = 0;
    if (!$value$plusargs("samples=%d", samples))     samples = 4096;
    if (!$value$plusargs("cycles=%d", cycles))       cycles = 2047;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 1.2;
    clock_ns  = quiet_mode ? 500.0 : 62.5;
    sample_ns = 16.0 * clock_ns;
    update_ns = clock_ns / 4.0;

    if (stimulus == "levels") begin
      integer file, count;
      real    level;
      if (!$value$plusargs("levels=%s", levels_file)) $fatal(1, "+levels=FILE is missing");
      file = $fopen(levels_file, "r");
      if (file == 0) $fatal(1, "cannot open %s", levels_file);
      while ($fscanf(file, " %f", level) == 1) levels.push_back(level);
      $fclose(file);
      if (levels.size() == 0) $fatal(1, "%s holds no level", levels_file);
      samples = levels.size();
    end
    else if (stimulus != "sine" && stimulus != "ramp")
      $fatal(1, "unknown stimulus %s", stimulus);
  end

  // ----------------------------------------------------------------
  // Clock, reset, mode
  // ----------------------------------------------------------------

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic mode;

  initial begin
    #1;
    mode = quiet_mode[0];
    forever #(clock_ns / 2.0) clk = !clk;
  end

  initial begin
    #(3.2 * 62.5);
    @(negedge clk) rst_n = 1'b1;
  end

  // ----------------------------------------------------------------
  // Converter: logic and analog model
  // ----------------------------------------------------------------

  logic       smp, cmp_clk, quiet, valid;
  logic [9:0] data;
  real        vinp, vinn;

  converter_model converter (
    .clk(clk), .rst_n(rst_n), .mode(mode), .vinp(vinp), .vinn(vinn),
    .data(data), .valid(valid), .smp(smp), .cmp_clk(cmp_clk), .quiet(quiet)
  );

  // ----------------------------------------------------------------
  // Input
  // ----------------------------------------------------------------

  realtime start;
  integer  conversion, track;

  function automatic real differential(input realtime now);
    real seconds, span;
    seconds = (now - start) * 1.0e-9;
    span    = samples * sample_ns * 1.0e-9;
    if (stimulus == "sine")
      return amplitude * $sin(6.283185307179586 * cycles / span * seconds);
    if (stimulus == "ramp")
      return -amplitude + 2.0 * amplitude * seconds / span;
    return levels[track < WARM_UP ? 0 : track - WARM_UP];
  endfunction

  task automatic drive();
    real volt;
    volt = differential($realtime);
    vinp = COMMON_MODE + volt / 2.0;
    vinn = COMMON_MODE - volt / 2.0;
  endtask

  initial begin
    conversion = 0;
    track = -1;
    start = 0.0;
    vinp = COMMON_MODE;
    vinn = COMMON_MODE;
  end

  // A sine moves on a grid of a quarter clock while the switches track;
  // the grid is locked to the clock, so its straight segments change the
  // sampled sine by a fixed gain only. A ramp takes one value per track
  // phase, and levels change 5 ns into it, as in the transistor benches.
  initial forever begin
    @(posedge smp);
    track = track + 1;
    if (stimulus == "levels") #5 drive();
    else if (stimulus == "ramp") drive();
    else while (smp) begin
      drive();
      #(update_ns);
    end
  end

  // ----------------------------------------------------------------
  // Codes
  // ----------------------------------------------------------------

  integer codes;

  initial begin
    codes = $fopen(codes_file, "w");
    if (codes == 0) $fatal(1, "cannot open %s", codes_file);
  end

  // The recorded span starts one sample before the first recorded hold.
  always @(negedge clk)
    if (valid) begin
      conversion = conversion + 1;
      if (conversion == WARM_UP && stimulus != "levels") start = $realtime;
      if (conversion > WARM_UP) $fdisplay(codes, "%0d", data);
      if (conversion == WARM_UP + samples) begin
        $fclose(codes);
        $finish;
      end
    end

endmodule
