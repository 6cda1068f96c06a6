// ======================================================================
// sar_logic.sv  Bentar conversion sequencer and SAR register
// ======================================================================

module sar_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       mode,
  input  logic       cmpp,
  input  logic       cmpn,
  output logic       smp,
  output logic       cmp_clk,
  output logic       quiet,
  output logic [8:0] dp,
  output logic [8:0] dn,
  output logic [9:0] data,
  output logic       valid
);

  localparam logic [3:0] LAST_TRACK_CYCLE = 4'd5;
  localparam logic [3:0] LAST_CYCLE       = 4'd15;

  // ----------------------------------------------------------------
  // Reset: asserted asynchronously, released on the clock
  // ----------------------------------------------------------------

  logic [1:0] reset_sync;
  logic       reset;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset = !reset_sync[1];

  // ----------------------------------------------------------------
  // Mode synchroniser
  // ----------------------------------------------------------------

  // No reset, so that MODE held during reset reaches the first conversion
  logic [1:0] mode_sync;

  always_ff @(posedge clk)
    mode_sync <= {mode_sync[0], mode};

  // ----------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------

  logic [3:0] cycle;
  logic       tracking;
  logic       deciding;
  logic [9:0] decisions;
  logic [3:0] bit_index;
  logic       decision;

  assign bit_index = LAST_CYCLE - cycle;
  assign decision  = cmpp & !cmpn;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      cycle     <= '0;
      tracking  <= 1'b1;
      deciding  <= 1'b0;
      quiet     <= 1'b0;
      decisions <= '0;
      dp        <= '0;
      dn        <= '0;
      data      <= '0;
      valid     <= 1'b0;
    end else begin
      cycle <= cycle + 4'd1;
      valid <= 1'b0;

      if (cycle == LAST_TRACK_CYCLE) begin
        tracking <= 1'b0;
        deciding <= 1'b1;
      end

      if (deciding) begin
        decisions[bit_index] <= decision;
        if (bit_index != 4'd0) begin
          if (decision) dp[bit_index - 4'd1] <= 1'b1;
          else          dn[bit_index - 4'd1] <= 1'b1;
        end
      end

      // The comparator load follows MODE at the end of cycle 0, while the
      // switches track, which includes the first cycle after reset.
      if (cycle == 4'd0)
        quiet <= mode_sync[1];

      if (cycle == LAST_CYCLE) begin
        data     <= {decisions[9:1], decision};
        valid    <= 1'b1;
        tracking <= 1'b1;
        deciding <= 1'b0;
        dp       <= '0;
        dn       <= '0;
      end
    end

  // ----------------------------------------------------------------
  // Sampling switches
  // ----------------------------------------------------------------

  // The switches hold while reset is asserted, so that the bootstrapped
  // build's capacitors charge before the first conversion, and track from
  // the release, which starts cycle 0. reset leaves a flip-flop, so the
  // gate cannot glitch.
  assign smp = tracking & !reset;

  // ----------------------------------------------------------------
  // Comparator clock
  // ----------------------------------------------------------------

  // The comparator evaluates in the low half of each decision cycle, so
  // its clock is the one output gated by the inverted clock. deciding
  // changes on the rising edge, while the inverted clock is low, so the
  // gate cannot glitch.
  assign cmp_clk = deciding & !clk;

endmodule
