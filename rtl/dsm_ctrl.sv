// dsm_ctrl retimes the modulator's bitstream and marks when it can be used.
// q changes a few nanoseconds after each rising clock edge, so we take it on the
// falling edge into bs. A counter of rising edges since rst_n rose lets valid
// rise with the bs of the 21st edge, so the first 20 decisions after reset
// (the integrators' settling clocks) are never marked valid.
module dsm_ctrl (
  input  logic clk,
  input  logic rst_n,
  input  logic q,
  output logic bs,
  output logic valid
);

  localparam int unsigned SETTLING_CLOCKS = 20;

  // rising edges since reset, held at SETTLING_CLOCKS + 1
  logic [4:0] edges;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      edges <= '0;
    else if (edges != 5'(SETTLING_CLOCKS + 1))
      edges <= edges + 5'd1;
  end

  // retiming on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bs    <= 1'b0;
      valid <= 1'b0;
    end else begin
      bs    <= q;
      valid <= (edges == 5'(SETTLING_CLOCKS + 1));
    end
  end

endmodule
