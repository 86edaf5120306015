// Counts the edges of dsm_ctrl's gated clock while pd is high, for both logic
// testbenches. A clock pulse already high when pd rises ends with clk, and its
// falling edge is allowed; any other edge with pd high is printed and counted.
module gated_clock_probe (
  input  logic pd,
  input  logic gated_clk,
  output int   edges
);
  bit closing_pulse = 1'b0;

  initial edges = 0;

  always @(posedge pd)
    closing_pulse = (gated_clk === 1'b1);

  always @(gated_clk) begin
    if (pd === 1'b1) begin
      if (closing_pulse && gated_clk === 1'b0) begin
        closing_pulse = 1'b0;
      end else begin
        edges++;
        $display("error at %0.3f ns: gated clock edge to %b with pd high", $realtime, gated_clk);
      end
    end
  end
endmodule
