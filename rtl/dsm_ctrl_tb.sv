`timescale 1ns/1ps

// Self-checking testbench of dsm_ctrl with q from the real-number model
module dsm_ctrl_tb;

  localparam int FIRST_VALID_RISE = 21;
  localparam real CLOCK_START_NS = 1000.0;

  logic clk = 1'b0;
  logic rst_n;
  logic q;
  logic bs;
  logic valid;

  real  period_ns;
  int   rises;
  logic expected_bs = 1'bx;
  logic expected_valid = 1'bx;
  int   checks = 0;
  int   failures = 0;

  dsm_model model (.clk(clk), .rst_n(rst_n), .q(q));
  dsm_ctrl dut (.clk(clk), .rst_n(rst_n), .q(q), .bs(bs), .valid(valid));

  task automatic compare(input string where);
    // nothing is known before the first reset
    if (expected_bs === 1'bx)
      return;
    checks++;
    if (bs !== expected_bs || valid !== expected_valid) begin
      failures++;
      $display("failure at %0.3f ns, %s: bs = %b (expected %b), valid = %b (expected %b)",
               $realtime, where, bs, expected_bs, valid, expected_valid);
    end
  endtask

  // clock
  initial begin
    real cycle;
    wait (model.loaded);
    period_ns = model.period_s * 1e9;
    cycle = 0.0;
    forever begin
      #(CLOCK_START_NS + cycle * period_ns - $realtime) clk = 1'b1;
      #(CLOCK_START_NS + (cycle + 0.5) * period_ns - $realtime) clk = 1'b0;
      cycle += 1.0;
    end
  end

  // expected outputs, from q and our own count of rising edges
  always @(negedge rst_n) begin
    rises = 0;
    expected_bs = 1'b0;
    expected_valid = 1'b0;
    #1 compare("rst_n fell");
  end

  always @(posedge rst_n) begin
    rises = 0;
    #1 compare("rst_n rose");
  end

  always @(posedge clk) begin
    if (rst_n === 1'b1)
      rises++;
    #1 compare("rising edge");
    #(period_ns / 4) compare("high phase");
  end

  always @(negedge clk) begin
    if (rst_n === 1'b1) begin
      if (q !== 1'b0 && q !== 1'b1) begin
        failures++;
        $display("failure at %0.3f ns: q = %b at a falling edge", $realtime, q);
      end
      expected_bs = q;
      expected_valid = rises >= FIRST_VALID_RISE;
    end
    #1 compare("falling edge");
  end

  // resets: at power-up, in mid-run for three clocks, and a short pulse
  initial begin
    wait (model.loaded);
    #10 rst_n = 1'b0;

    repeat (5) @(posedge clk);
    #(0.3 * period_ns) rst_n = 1'b1;
    repeat (300) @(posedge clk);

    #(0.7 * period_ns) rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #(0.6 * period_ns) rst_n = 1'b1;
    repeat (100) @(posedge clk);

    #(0.2 * period_ns) rst_n = 1'b0;
    #(0.1 * period_ns) rst_n = 1'b1;
    repeat (60) @(posedge clk);
    #(0.75 * period_ns);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
