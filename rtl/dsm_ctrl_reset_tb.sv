`timescale 1ns/1ps

// Reset and power-down test of dsm_ctrl under Icarus, with q held at 0, 1, x and z
module dsm_ctrl_reset_tb;

  localparam real HALF_PERIOD_NS = 10.0;

  logic clk = 1'b0;
  logic rst_n;
  logic pd;
  logic q;
  logic bs;
  logic valid;

  bit running = 1'b0;
  int checks = 0;
  int unknown_outputs = 0;
  int pd_clock_edges;

  dsm_ctrl dut (.clk(clk), .rst_n(rst_n), .pd(pd), .q(q), .bs(bs), .valid(valid));

  always begin
    wait (running);
    #(HALF_PERIOD_NS) clk = 1'b1;
    #(HALF_PERIOD_NS) clk = 1'b0;
  end

  task automatic check(input string where);
    checks++;
    if (bs !== 1'b0 || valid !== 1'b0) begin
      unknown_outputs++;
      $display("error at %0.3f ns, q = %b, %s: bs = %b, valid = %b", $realtime, q, where, bs, valid);
    end
  endtask

  // clock edges at the flip-flops in power-down
  gated_clock_probe probe (.pd(pd), .gated_clk(dut.gated_clk), .edges(pd_clock_edges));

  // the clock generator finishes its cycle and then waits
  task automatic stop_clock();
    running = 1'b0;
    #(2 * HALF_PERIOD_NS + 1);
  endtask

  // q = 1 for 25 clocks with rst_n high, so that bs and valid are both 1
  task automatic fill();
    q = 1'b1;
    rst_n = 1'b1;
    running = 1'b1;
    repeat (25) @(negedge clk);
    #1;
    checks++;
    if (bs !== 1'b1 || valid !== 1'b1) begin
      unknown_outputs++;
      $display("error at %0.3f ns: after 25 clocks with q = 1, bs = %b, valid = %b", $realtime, bs, valid);
    end
  endtask

  task automatic reset_without_clock(input logic value);
    stop_clock();
    q = value;
    rst_n = 1'b0;
    #1 check("rst_n low, no clock");
    #50 check("rst_n held low, no clock");
    rst_n = 1'b1;
    #1 check("rst_n released, no clock");
    #30 check("after release, no clock");
  endtask

  task automatic reset_with_clock(input logic value);
    q = value;
    running = 1'b1;
    @(posedge clk);
    #3 rst_n = 1'b0;
    #1 check("rst_n low, clock running");
    repeat (5) begin
      @(negedge clk);
      #1 check("falling edge, rst_n low");
      @(posedge clk);
      #1 check("rising edge, rst_n low");
    end
    #3 rst_n = 1'b1;
    #1 check("rst_n released, clock running");
    @(negedge clk);
    stop_clock();
  endtask

  // pd rises with rst_n high and the clock running, in the high or the low
  // phase of clk, and falls with rst_n low as the chip does it
  task automatic power_down(input logic value, input bit high_phase);
    q = value;
    running = 1'b1;
    @(posedge clk);
    #(high_phase ? 3 : HALF_PERIOD_NS + 3) pd = 1'b1;
    #1 check("pd rose, clock running");
    repeat (5) begin
      @(negedge clk);
      #1 check("falling edge, pd high");
      @(posedge clk);
      #1 check("rising edge, pd high");
    end
    q = ~value;
    #1 check("q changed, pd high");
    stop_clock();
    check("pd high, no clock");
    rst_n = 1'b0;
    #1 check("rst_n low, pd high");
    pd = 1'b0;
    #1 check("pd fell, rst_n low");
    running = 1'b1;
    repeat (3) @(negedge clk);
    #1 check("clock running after pd, rst_n low");
    rst_n = 1'b1;
    #1 check("rst_n released after pd");
    stop_clock();
  endtask

  // pd falls in the high phase of clk with rst_n high and q = 1, so the gate
  // must block the falling edge of that pulse
  task automatic wake_in_high_phase();
    q = 1'b1;
    rst_n = 1'b1;
    pd = 1'b1;
    running = 1'b1;
    repeat (3) @(posedge clk);
    #3 pd = 1'b0;
    #1 check("pd fell with clk high");
    @(negedge clk);
    #1 check("falling edge of the pulse in which pd fell");
    stop_clock();
  endtask

  initial begin
    logic values [4];
    values[0] = 1'b0;
    values[1] = 1'b1;
    values[2] = 1'bx;
    values[3] = 1'bz;

    // power-up: rst_n low and pd unknown before any clock, then pd high with
    // the clock running, then pd low
    q = 1'bx;
    pd = 1'bx;
    #5 rst_n = 1'b0;
    #1 check("power-up, no clock");
    #50 check("power-up held, no clock");
    running = 1'b1;
    repeat (2) @(negedge clk);
    #1 check("power-up, pd unknown, clock running");
    pd = 1'b1;
    repeat (4) @(negedge clk);
    #1 check("power-up, pd high, clock running");
    pd = 1'b0;
    repeat (4) @(negedge clk);
    #1 check("power-up, clock running");
    rst_n = 1'b1;
    #1 check("power-up release");
    stop_clock();

    foreach (values[k]) begin
      fill();
      reset_without_clock(values[k]);
      fill();
      reset_with_clock(values[k]);
      fill();
      power_down(values[k], k % 2);
    end
    wake_in_high_phase();

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("pd_clock_edges = %0d", pd_clock_edges);
    $finish;
  end

endmodule
