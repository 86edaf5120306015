`timescale 1ns/1ps

// Top for dsm_model under Verilator: bench clock, reset release and the bits file
module dsm_harness;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic q;

  real   clock_delay_ns;
  real   release_ns;
  real   period_ns;
  int    clocks;
  string bits_path;
  int    bits_file;
  bit    ready = 1'b0;

  dsm_model model (.clk(clk), .rst_n(rst_n), .q(q));

  // plusargs
  initial begin
    real offset_ns;
    real phase_ns;
    wait (model.loaded);
    period_ns = model.period_s * 1e9;
    clock_delay_ns = model.plusarg_real("clock_delay_s") * 1e9;
    release_ns = model.plusarg_real("release_s") * 1e9;
    if (!$value$plusargs("clocks=%d", clocks))
      $fatal(1, "dsm_harness: +clocks= is missing");
    if (clocks < 1)
      $fatal(1, "dsm_harness: +clocks= must be at least 1");
    if (!$value$plusargs("bits=%s", bits_path))
      $fatal(1, "dsm_harness: +bits= is missing");
    bits_file = $fopen(bits_path, "w");
    if (bits_file == 0)
      $fatal(1, "dsm_harness: cannot write %s", bits_path);
    if (clock_delay_ns < 1.0)
      $fatal(1, "dsm_harness: +clock_delay_s must be at least 1 ns");

    // A release on a rising edge would race the model's integration start.
    offset_ns = release_ns - clock_delay_ns;
    phase_ns = offset_ns - period_ns * $floor(offset_ns / period_ns);
    if (phase_ns < 1.0 || period_ns - phase_ns < 1.0)
      $fatal(1, "dsm_harness: +release_s lies within 1 ns of a rising clock edge");
    ready = 1'b1;
  end

  // Every edge is placed at its own absolute time, so the 1 ps rounding of a
  // half period never accumulates over a long run.
  initial begin
    real cycle;
    wait (ready);
    cycle = 0.0;
    forever begin
      /* verilator lint_off ZERODLY */
      #(clock_delay_ns + cycle * period_ns - $realtime) clk = 1'b1;
      #(clock_delay_ns + (cycle + 0.5) * period_ns - $realtime) clk = 1'b0;
      /* verilator lint_on ZERODLY */
      cycle += 1.0;
    end
  end

  initial begin
    wait (ready);
    /* verilator lint_off ZERODLY */
    #(release_ns - $realtime) rst_n = 1'b1;
    /* verilator lint_on ZERODLY */
  end

  // q at the falling edge after each rising edge
  initial begin
    wait (ready);
    wait (rst_n === 1'b1);
    repeat (clocks) begin
      @(posedge clk);
      @(negedge clk);
      $fwrite(bits_file, "%b\n", q);
    end
    $fclose(bits_file);
    $finish;
  end

endmodule
