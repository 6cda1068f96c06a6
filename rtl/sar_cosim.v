// ======================================================================
// sar_cosim.v  d_cosim wrapper of the conversion logic
// ======================================================================

// vlnggen reorders ports and names the library after the first .v file,
// so the logic is seen through one input and one output vector. d_cosim
// maps the first node of an instance's list to the vector's top bit.
module sar_cosim (
  input  wire [4:0]  inputs,
  output wire [31:0] outputs
);

  wire       smp;
  wire       cmp_clk;
  wire       quiet;
  wire [8:0] dp;
  wire [8:0] dn;
  wire [9:0] data;
  wire       valid;

  wire clk;
  wire rst_n;
  wire mode;
  wire cmpp;
  wire cmpn;

  assign {clk, rst_n, mode, cmpp, cmpn} = inputs;

  sar_logic logic_core (
    .clk     (clk),
    .rst_n   (rst_n),
    .mode    (mode),
    .cmpp    (cmpp),
    .cmpn    (cmpn),
    .smp     (smp),
    .cmp_clk (cmp_clk),
    .quiet   (quiet),
    .dp      (dp),
    .dn      (dn),
    .data    (data),
    .valid   (valid)
  );

  assign outputs = {smp, cmp_clk, quiet, dp, dn, data, valid};

endmodule
