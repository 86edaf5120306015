// dsm_ctrl retimes the modulator's bitstream and marks when it can be used.
// q changes a few nanoseconds after each rising clock edge, so we take it on the
// falling edge into bs. A counter of rising edges since rst_n rose lets valid
// rise with the bs of the 21st edge, so the first 20 decisions after reset
// (the integrators' settling clocks) are never marked valid. In power-down (pd
// high) the kit's clock-gating cell stops the clock and every flip-flop is cleared.
module dsm_ctrl (
  input  logic clk,
  input  logic rst_n,
  input  logic pd,
  input  logic q,
  output logic bs,
  output logic valid
);

  localparam int unsigned SETTLING_CLOCKS = 20;

  // clock gate
  // The cell's latch follows its enable only while clk is low, so pd never cuts
  // a clock pulse short. Both edges of gated_clk are used.
  logic gated_clk;

  sg13g2_lgcp_1 clock_gate (.CLK(clk), .GATE(~pd), .GCLK(gated_clk));

  // reset
  // pd clears the counter as well as bs and valid. The integrators drift while
  // the bias is off, so a count from before power-down means nothing after it,
  // and valid must wait the settling clocks after pd falls even if rst_n is
  // already high then.
  logic clear_n;

  assign clear_n = rst_n & ~pd;

  // rising edges since reset, held at SETTLING_CLOCKS + 1
  logic [4:0] edges;

  always_ff @(posedge gated_clk or negedge clear_n) begin
    if (!clear_n)
      edges <= '0;
    else if (edges != 5'(SETTLING_CLOCKS + 1))
      edges <= edges + 5'd1;
  end

  // retiming on the falling edge
  always_ff @(negedge gated_clk or negedge clear_n) begin
    if (!clear_n) begin
      bs    <= 1'b0;
      valid <= 1'b0;
    end else begin
      bs    <= q;
      valid <= (edges == 5'(SETTLING_CLOCKS + 1));
    end
  end

endmodule
