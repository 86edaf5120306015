`timescale 1ns/1ps

// Reset test of dsm_ctrl under Icarus, with q held at 0, 1, x and z
module dsm_ctrl_reset_tb;

  localparam real HALF_PERIOD_NS = 10.0;

  logic clk = 1'b0;
  logic rst_n;
  logic q;
  logic bs;
  logic valid;

  bit running = 1'b0;
  int checks = 0;
  int unknown_outputs = 0;

  dsm_ctrl dut (.clk(clk), .rst_n(rst_n), .q(q), .bs(bs), .valid(valid));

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

  initial begin
    logic values [4];
    values[0] = 1'b0;
    values[1] = 1'b1;
    values[2] = 1'bx;
    values[3] = 1'bz;

    // power-up: rst_n low before any clock, then with the clock running
    q = 1'bx;
    #5 rst_n = 1'b0;
    #1 check("power-up, no clock");
    #50 check("power-up held, no clock");
    running = 1'b1;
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
    end

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
