// ======================================================================
// converter_model.sv  Conversion logic around the analog core's model
// ======================================================================

`timescale 1ns/1ps

module converter_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       mode,
  input  real        vinp,
  input  real        vinn,
  output logic [9:0] data,
  output logic       valid,
  output logic       smp,
  output logic       cmp_clk,
  output logic       quiet
);

  logic       cmpp, cmpn;
  logic [8:0] dp, dn;

  sar_logic logic_core (
    .clk(clk), .rst_n(rst_n), .mode(mode), .cmpp(cmpp), .cmpn(cmpn),
    .smp(smp), .cmp_clk(cmp_clk), .quiet(quiet), .dp(dp), .dn(dn), .data(data), .valid(valid)
  );

  bentar_model analog_core (
    .vinp(vinp), .vinn(vinn), .smp(smp), .cmp_clk(cmp_clk), .quiet(quiet),
    .dp(dp), .dn(dn), .cmpp(cmpp), .cmpn(cmpn)
  );

endmodule
