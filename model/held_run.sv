// ======================================================================
// held_run.sv  Held top plates of the model for a sine
// ======================================================================

`timescale 1ns/1ps

module held_run;

  localparam real TWO_PI = 6.283185307179586;

  // ----------------------------------------------------------------
  // Run settings, as the transistor deck printed them
  // ----------------------------------------------------------------

  string  held_file;
  integer edges;
  real    sine_hz, amplitude_volt, common_volt, sine_degrees;
  real    first_edge_ns, edge_period_ns, track_ns, update_ns;

  task automatic setting(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "+%s= is missing", name);
  endtask

  initial begin
    real seconds, count;
    if (!$value$plusargs("held=%s", held_file)) $fatal(1, "+held=FILE is missing");
    setting("sine_hz", sine_hz);
    setting("amplitude_volt", amplitude_volt);
    setting("common_volt", common_volt);
    setting("sine_degrees", sine_degrees);
    setting("first_edge_s", seconds);
    first_edge_ns = seconds * 1.0e9;
    setting("edge_period_s", seconds);
    edge_period_ns = seconds * 1.0e9;
    setting("track_s", seconds);
    track_ns = seconds * 1.0e9;
    setting("update_s", seconds);
    update_ns = seconds * 1.0e9;
    setting("edges", count);
    edges = $rtoi(count);
    if (edges < 1 || track_ns <= 0.0 || track_ns >= edge_period_ns || track_ns > first_edge_ns || update_ns <= 0.0)
      $fatal(1, "the edges, track and update times do not fit together");
  end

  // ----------------------------------------------------------------
  // Analog core: comparator in reset, every bottom plate at VREF
  // ----------------------------------------------------------------

  logic smp = 1'b0;
  logic cmpp, cmpn;
  real  vinp, vinn;

  bentar_model analog_core (
    .vinp(vinp), .vinn(vinn), .smp(smp), .cmp_clk(1'b0), .quiet(1'b0),
    .dp(9'd0), .dn(9'd0), .cmpp(cmpp), .cmpn(cmpn)
  );

  // ----------------------------------------------------------------
  // Tracks and hold edges
  // ----------------------------------------------------------------

  task automatic drive();
    real angle;
    angle = TWO_PI * sine_hz * $realtime * 1.0e-9 + sine_degrees * TWO_PI / 360.0;
    vinp  = common_volt + amplitude_volt * $sin(angle);
    vinn  = common_volt - amplitude_volt * $sin(angle);
  endtask

  // The model takes the input as straight between updates, so the sine
  // is updated on a fine grid that ends exactly on each hold edge. The
  // #0 lets the model catch up with an update before smp moves.
  initial begin
    integer file, steps;
    real    start;
    #0;
    vinp = common_volt;
    vinn = common_volt;
    file = $fopen(held_file, "w");
    if (file == 0) $fatal(1, "cannot open %s", held_file);
    steps = $rtoi($ceil(track_ns / update_ns));
    for (int hold = 0; hold < edges; hold++) begin
      start = first_edge_ns + hold * edge_period_ns - track_ns;
      #(start - $realtime);
      drive();
      #0 smp = 1'b1;
      for (int step = 1; step <= steps; step++) begin
        #(start + step * track_ns / steps - $realtime);
        drive();
      end
      #0 smp = 1'b0;
      #1;
      $fdisplay(file, "%.9e %.9e", analog_core.held_p, analog_core.held_n);
    end
    $fclose(file);
    $finish;
  end

endmodule
