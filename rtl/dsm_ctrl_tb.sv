`timescale 1ns/1ps

// Self-checking testbench of dsm_ctrl with q from the real-number model
module dsm_ctrl_tb;

  localparam int FIRST_VALID_RISE = 21;
  localparam real CLOCK_START_NS = 1000.0;
  // rst_n stays low for 80 us after pd falls
  localparam int WAKE_CLOCKS = 41;

  logic clk = 1'b0;
  logic rst_n;
  logic pd = 1'b0;
  logic q;
  logic bs;
  logic valid;

  real  period_ns;
  int   rises;
  logic expected_bs = 1'bx;
  logic expected_valid = 1'bx;
  int   checks = 0;
  int   failures = 0;
  bit   edge_passed = 1'b0;
  int   pd_clock_edges;
  int   pd_q_changes = 0;

  dsm_model model (.clk(clk), .rst_n(rst_n), .q(q));
  dsm_ctrl dut (.clk(clk), .rst_n(rst_n), .pd(pd), .q(q), .bs(bs), .valid(valid));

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
  function automatic bit active();
    return rst_n === 1'b1 && pd === 1'b0;
  endfunction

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

  always @(posedge pd) begin
    rises = 0;
    expected_bs = 1'b0;
    expected_valid = 1'b0;
    #1 compare("pd rose");
  end

  always @(negedge pd) begin
    rises = 0;
    #1 compare("pd fell");
  end

  // The clock gate lets a rising edge through only if pd was low before it, and
  // the falling edge after a blocked rising edge never reaches the flip-flops.
  always @(posedge clk) begin
    edge_passed = (pd === 1'b0);
    if (active())
      rises++;
    #1 compare("rising edge");
    #(period_ns / 4) compare("high phase");
  end

  always @(negedge clk) begin
    if (active() && edge_passed) begin
      if (q !== 1'b0 && q !== 1'b1) begin
        failures++;
        $display("failure at %0.3f ns: q = %b at a falling edge", $realtime, q);
      end
      expected_bs = q;
      expected_valid = rises >= FIRST_VALID_RISE;
    end
    #1 compare("falling edge");
  end

  // clock edges at the flip-flops in power-down
  gated_clock_probe probe (.pd(pd), .gated_clk(dut.gated_clk), .edges(pd_clock_edges));

  always @(q)
    if (pd === 1'b1)
      pd_q_changes++;

  // resets: at power-up, in mid-run for three clocks, and a short pulse, then power-down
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

    // pd alone, rising with clk low, while q runs on
    #(0.7 * period_ns) pd = 1'b1;
    repeat (30) @(posedge clk);

    // then rst_n falls, and pd falls with clk high; rst_n rises 80 us later
    #(0.4 * period_ns) rst_n = 1'b0;
    repeat (5) @(posedge clk);
    #(0.2 * period_ns) pd = 1'b0;
    repeat (WAKE_CLOCKS) @(posedge clk);
    #(0.6 * period_ns) rst_n = 1'b1;
    repeat (60) @(posedge clk);

    // rst_n and pd together, pd rising with clk high and falling with clk low
    #(0.25 * period_ns) rst_n = 1'b0;
    #(0.05 * period_ns) pd = 1'b1;
    repeat (20) @(posedge clk);
    #(0.8 * period_ns) pd = 1'b0;
    repeat (WAKE_CLOCKS) @(posedge clk);
    #(0.3 * period_ns) rst_n = 1'b1;
    repeat (60) @(posedge clk);

    // pd pulses with rst_n high, in either phase of clk
    // The first pulse ends in a high phase with q = 1, where a falling edge that
    // slipped past the gate would load bs.
    #(0.2 * period_ns) pd = 1'b1;
    repeat (10) @(posedge clk);
    #(0.3 * period_ns);
    for (int n = 0; n < 50 && q !== 1'b1; n++) begin
      @(posedge clk);
      #(0.3 * period_ns);
    end
    if (q !== 1'b1) begin
      failures++;
      $display("failure at %0.3f ns: q stayed 0 for 50 clocks in pd", $realtime);
    end
    pd = 1'b0;
    repeat (40) @(posedge clk);
    #(0.9 * period_ns) pd = 1'b1;
    repeat (10) @(posedge clk);
    #(0.6 * period_ns) pd = 1'b0;
    repeat (40) @(posedge clk);
    #(0.75 * period_ns);

    // the pd checks mean little unless q kept changing in pd
    if (pd_q_changes < 10) begin
      failures++;
      $display("failure at %0.3f ns: q changed only %0d times with pd high", $realtime, pd_q_changes);
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("pd_clock_edges = %0d", pd_clock_edges);
    $finish;
  end

endmodule
