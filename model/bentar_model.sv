// ======================================================================
// bentar_model.sv  Real-number model of the Bentar analog core
// ======================================================================

`timescale 1ns/1ps

module bentar_model (
  input  real        vinp,
  input  real        vinn,
  input  logic       smp,
  input  logic       cmp_clk,
  input  logic       quiet,
  input  logic [8:0] dp,
  input  logic [8:0] dn,
  output logic       cmpp,
  output logic       cmpn
);

  localparam int  BITS          = 9;
  localparam int  SWITCH_LEVELS = 9;
  localparam int  HELD_LEVELS   = 13;
  localparam int  OFFSET_LEVELS = 5;
  localparam real STEP_S        = 50.0e-9;
  localparam real SETTLED_V     = 1.0e-9;
  localparam real TWO_PI        = 6.283185307179586;

  // ----------------------------------------------------------------
  // Parameters, read from the model bench's file
  // ----------------------------------------------------------------

  real switch_volt   [SWITCH_LEVELS];
  real switch_ohm    [SWITCH_LEVELS];
  real source_ohm;
  real plate_farad;
  real held_volt     [HELD_LEVELS];
  real held_p_volt   [HELD_LEVELS];
  real held_n_volt   [HELD_LEVELS];
  real delay_rise_s  [HELD_LEVELS];
  real delay_fall_s  [HELD_LEVELS];
  real thermal_sigma;
  real weight_p      [BITS];
  real weight_n      [BITS];
  real offset_cm     [OFFSET_LEVELS];
  real offset_volt   [OFFSET_LEVELS];
  real noise_sigma   [2];
  real delay_t0      [2];
  real delay_tau     [2];
  integer seed;

  string  parameter_file;
  integer file;

  // Lines that start with # are notes and are skipped.
  task automatic take(input string expected, output real value);
    string  line, name;
    integer count;
    line = "";
    while (line == "" || line.substr(0, 0) == "#" || line == "\n")
      if (!$fgets(line, file)) $fatal(1, "%s ends before '%s'", parameter_file, expected);
    count = $sscanf(line, "%s = %f", name, value);
    if (count != 2 || name != expected)
      $fatal(1, "%s: expected '%s = number', read '%s'", parameter_file, expected, line);
  endtask

  initial begin
    real number;
    if (!$value$plusargs("model_parameters=%s", parameter_file)) parameter_file = "model_parameters.txt";
    file = $fopen(parameter_file, "r");
    if (file == 0) $fatal(1, "cannot open %s", parameter_file);

    for (int level = 0; level < SWITCH_LEVELS; level++) begin
      take($sformatf("switch_volt%0d", level), switch_volt[level]);
      take($sformatf("switch_ohm%0d", level), switch_ohm[level]);
    end
    take("source_ohm", source_ohm);
    take("plate_farad", plate_farad);
    for (int level = 0; level < HELD_LEVELS; level++) begin
      take($sformatf("held_volt%0d", level), held_volt[level]);
      take($sformatf("held_p%0d_volt", level), held_p_volt[level]);
      take($sformatf("held_n%0d_volt", level), held_n_volt[level]);
      take($sformatf("sample_delay_rise%0d_s", level), delay_rise_s[level]);
      take($sformatf("sample_delay_fall%0d_s", level), delay_fall_s[level]);
    end
    take("thermal_sigma_volt", thermal_sigma);
    for (int bit_index = 0; bit_index < BITS; bit_index++) begin
      take($sformatf("weight_p%0d_volt", bit_index), weight_p[bit_index]);
      take($sformatf("weight_n%0d_volt", bit_index), weight_n[bit_index]);
    end
    for (int level = 0; level < OFFSET_LEVELS; level++) begin
      take($sformatf("offset_cm%0d_volt", level), offset_cm[level]);
      take($sformatf("offset%0d_volt", level), offset_volt[level]);
    end
    take("noise_fast_sigma_volt", noise_sigma[0]);
    take("noise_quiet_sigma_volt", noise_sigma[1]);
    take("delay_fast_t0_s", delay_t0[0]);
    take("delay_fast_tau_s", delay_tau[0]);
    take("delay_quiet_t0_s", delay_t0[1]);
    take("delay_quiet_tau_s", delay_tau[1]);
    take("seed", number);
    seed = $rtoi(number);
    $fclose(file);
  end

  // ----------------------------------------------------------------
  // Helpers
  // ----------------------------------------------------------------

  function automatic real switch_resistance(input real volt);
    if (volt <= switch_volt[0]) return switch_ohm[0];
    for (int level = 1; level < SWITCH_LEVELS; level++)
      if (volt <= switch_volt[level])
        return switch_ohm[level - 1] + (switch_ohm[level] - switch_ohm[level - 1])
               * (volt - switch_volt[level - 1]) / (switch_volt[level] - switch_volt[level - 1]);
    return switch_ohm[SWITCH_LEVELS - 1];
  endfunction

  function automatic int held_segment(input real plate);
    int level;
    level = 1;
    while (level < HELD_LEVELS - 1 && plate > held_volt[level]) level++;
    return level;
  endfunction

  // Beyond the end levels the end segments are extended, since a plate
  // may track a little outside 0 to 1.2 V.
  function automatic real held_at(input real plate, input bit negative);
    int  level;
    real low, high;
    level = held_segment(plate);
    low   = negative ? held_n_volt[level - 1] : held_p_volt[level - 1];
    high  = negative ? held_n_volt[level]     : held_p_volt[level];
    return low + (high - low) * (plate - held_volt[level - 1]) / (held_volt[level] - held_volt[level - 1]);
  endfunction

  function automatic real delay_at(input real plate, input bit falling);
    int  level;
    real low, high, fraction;
    level    = held_segment(plate);
    low      = falling ? delay_fall_s[level - 1] : delay_rise_s[level - 1];
    high     = falling ? delay_fall_s[level]     : delay_rise_s[level];
    fraction = (plate - held_volt[level - 1]) / (held_volt[level] - held_volt[level - 1]);
    if (fraction < 0.0) fraction = 0.0;
    if (fraction > 1.0) fraction = 1.0;
    return low + (high - low) * fraction;
  endfunction

  function automatic real offset_at(input real common);
    if (common <= offset_cm[0]) return offset_volt[0];
    for (int level = 1; level < OFFSET_LEVELS; level++)
      if (common <= offset_cm[level])
        return offset_volt[level - 1] + (offset_volt[level] - offset_volt[level - 1])
               * (common - offset_cm[level - 1]) / (offset_cm[level] - offset_cm[level - 1]);
    return offset_volt[OFFSET_LEVELS - 1];
  endfunction

  // Box-Muller on the model's own seed, so that every run repeats
  function automatic real gaussian();
    real first, second;
    first  = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    second = (($random(seed) & 32'h7fffffff) + 1.0) / 2147483649.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(TWO_PI * second);
  endfunction

  // ----------------------------------------------------------------
  // Tracking: the source and the switch charge the plate
  // ----------------------------------------------------------------

  // tau(v) = (R_source + R_switch(v)) C_plate, with the source taken as
  // linear between the times at which it changes. Each step is solved
  // exactly for that ramp, so the step only limits how closely tau
  // follows the plate voltage. A plate that has settled on a still
  // source stays there.
  function automatic real track(input real plate, input real from_volt, input real to_volt, input real seconds);
    real slope, elapsed, step, tau, decay, source;
    if (seconds <= 0.0) return plate;
    slope   = (to_volt - from_volt) / seconds;
    source  = from_volt;
    elapsed = 0.0;
    while (elapsed < seconds) begin
      if (slope == 0.0 && $abs(plate - source) < SETTLED_V) return source;
      step   = seconds - elapsed;
      if (step > STEP_S) step = STEP_S;
      tau    = (source_ohm + switch_resistance(plate)) * plate_farad;
      decay  = $exp(-step / tau);
      source = source + slope * step;
      plate  = source - slope * tau + (plate - (source - slope * step) + slope * tau) * decay;
      elapsed = elapsed + step;
    end
    return plate;
  endfunction

  real    plate_p, plate_n;
  real    source_p, source_n;
  realtime tracked_to;

  task automatic catch_up();
    real seconds;
    seconds  = ($realtime - tracked_to) * 1.0e-9;
    plate_p  = track(plate_p, source_p, vinp, seconds);
    plate_n  = track(plate_n, source_n, vinn, seconds);
    source_p = vinp;
    source_n = vinn;
    tracked_to = $realtime;
  endtask

  initial begin
    plate_p = 0.0;
    plate_n = 0.0;
    tracked_to = 0.0;
  end

  always @(vinp or vinn)
    if (smp) catch_up();
    else begin
      source_p = vinp;
      source_n = vinn;
    end

  // ----------------------------------------------------------------
  // Hold: sampling instant, held value and sampled thermal noise
  // ----------------------------------------------------------------

  // The switch opens later than its tracking lag alone gives, by a delay
  // that depends on the plate and on whether it rises or falls. Until
  // then the plate keeps moving at its tracking rate.
  function automatic real sampled(input real plate, input real source);
    real tau;
    tau = (source_ohm + switch_resistance(plate)) * plate_farad;
    return plate + delay_at(plate, source < plate) * (source - plate) / tau;
  endfunction

  real held_p, held_n;

  // Every bottom plate is back at VREF when tracking starts.
  always @(posedge smp) begin
    plate_p    = held_p;
    plate_n    = held_n;
    source_p   = vinp;
    source_n   = vinn;
    tracked_to = $realtime;
  end

  always @(negedge smp) begin
    catch_up();
    held_p = held_at(sampled(plate_p, source_p), 1'b0) + thermal_sigma * gaussian();
    held_n = held_at(sampled(plate_n, source_n), 1'b1) + thermal_sigma * gaussian();
  end

  initial begin
    held_p = 0.0;
    held_n = 0.0;
  end

  // ----------------------------------------------------------------
  // Array: each lowered bottom plate steps its top plate down
  // ----------------------------------------------------------------

  function automatic real top_p();
    real volt;
    if (smp) return plate_p;
    volt = held_p;
    for (int bit_index = 0; bit_index < BITS; bit_index++)
      if (dp[bit_index]) volt = volt - weight_p[bit_index];
    return volt;
  endfunction

  function automatic real top_n();
    real volt;
    if (smp) return plate_n;
    volt = held_n;
    for (int bit_index = 0; bit_index < BITS; bit_index++)
      if (dn[bit_index]) volt = volt - weight_n[bit_index];
    return volt;
  endfunction

  // ----------------------------------------------------------------
  // Comparator: offset at the common mode, noise, delay
  // ----------------------------------------------------------------

  // A decision lands t0 + tau ln(1 V / |margin|) after the clock edge.
  // One that has not landed when the clock falls is lost, and the SR
  // latch keeps the previous decision.
  int evaluation;

  initial begin
    cmpp = 1'b0;
    cmpn = 1'b1;
    evaluation = 0;
  end

  always @(posedge cmp_clk) begin
    real common, margin, delay_s;
    int  mode, mine;
    mode    = quiet ? 1 : 0;
    common  = 0.5 * (top_p() + top_n());
    margin  = top_p() - top_n() - offset_at(common) + noise_sigma[mode] * gaussian();
    delay_s = delay_t0[mode] + delay_tau[mode] * $ln(1.0 / ($abs(margin) + 1.0e-15));
    evaluation = evaluation + 1;
    mine = evaluation;
    fork
      begin
        #(delay_s * 1.0e9);
        if (evaluation == mine && cmp_clk) begin
          cmpp = margin > 0.0;
          cmpn = !(margin > 0.0);
        end
      end
    join_none
  end

endmodule
