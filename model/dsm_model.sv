`timescale 1ns/1ps

// dsm_model is the real-number model of the modulator loop, with the two
// integrator outputs held as v1 = x1 - vcm and v2 = x2 - vcm. At every rising
// clock edge it first integrates the interval since the previous edge with the
// bit that held over it, in explicit Euler sub-steps, and then decides the new
// bit from v2. Circuit values and the input come from one plusarg each, written
// by the testbench from a corner's parameter file, and the noise of each clock
// from the +noise file; a missing value or a short noise file is fatal.

module dsm_model (
  input  logic clk,
  input  logic rst_n,
  output logic q
);

  localparam int SUBSTEPS = 64;
  localparam real ELECTRON_CHARGE = 1.602176634e-19;
  localparam real PI = 3.14159265358979323846;
  localparam real Q_DELAY_NS = 5.0;

  // circuit
  real period_s, vdd_v, vcm_v, photodiode_shunt_ohm;
  real c1_f, g1_s, r12_ohm, c2_f, g2_s;
  real x1_min_v, x1_max_v, x2_min_v, x2_max_v;
  real dac1_on_a, dac1_off_a, dac2_on_a, dac2_off_a, centre_q1_a, centre_q0_a;
  real edge_small_v, edge_large_v, rise_small_c, fall_small_c, rise_large_c, fall_large_c;
  real cmp_offset_v, cmp_noise_v;
  bit  loaded;

  // input
  real iin_dc_a, iin_peak_a, iin_hz;

  // noise file
  string noise_path;
  int    noise_file;
  int    noise_line;
  real   circuit_noise_a, shot_unit, comparator_unit;

  // loop state
  real  v1, v2;
  real  start_s;
  real  edge_charge_c;
  logic held;
  bit   decided;

  // state ranges, printed at the end
  real    v1_low, v1_high, v2_low, v2_high;
  longint substeps, clipped_substeps;

  // also used by dsm_harness for its own plusargs
  function automatic real plusarg_real(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "dsm_model: +%s= is missing", name);
    return value;
  endfunction

  // noise of one clock, blank and comment lines skipped
  task automatic read_noise();
    string line;
    do begin
      if ($fgets(line, noise_file) == 0)
        $fatal(1, "dsm_model: noise file %s ends after %0d lines", noise_path, noise_line);
      noise_line++;
    end while (line.len() == 0 || line[0] == "#" || line[0] == 8'd10);
    if ($sscanf(line, "%f %f %f", circuit_noise_a, shot_unit, comparator_unit) != 3)
      $fatal(1, "dsm_model: %s line %0d does not hold three numbers", noise_path, noise_line);
  endtask

  // setup
  initial begin
    q = 1'bx;
    held = 1'bx;
    decided = 1'b0;
    v1 = 0.0;
    v2 = 0.0;
    start_s = 0.0;
    edge_charge_c = 0.0;
    v1_low = 0.0;
    v1_high = 0.0;
    v2_low = 0.0;
    v2_high = 0.0;
    substeps = 0;
    clipped_substeps = 0;
    noise_line = 0;

    period_s = plusarg_real("period_s");
    vdd_v = plusarg_real("vdd_v");
    vcm_v = plusarg_real("vcm_v");
    photodiode_shunt_ohm = plusarg_real("photodiode_shunt_ohm");
    c1_f = plusarg_real("c1_f");
    g1_s = plusarg_real("g1_s");
    r12_ohm = plusarg_real("r12_ohm");
    c2_f = plusarg_real("c2_f");
    g2_s = plusarg_real("g2_s");
    x1_min_v = plusarg_real("x1_min_v");
    x1_max_v = plusarg_real("x1_max_v");
    x2_min_v = plusarg_real("x2_min_v");
    x2_max_v = plusarg_real("x2_max_v");
    dac1_on_a = plusarg_real("dac1_on_a");
    dac1_off_a = plusarg_real("dac1_off_a");
    dac2_on_a = plusarg_real("dac2_on_a");
    dac2_off_a = plusarg_real("dac2_off_a");
    centre_q1_a = plusarg_real("centre_q1_a");
    centre_q0_a = plusarg_real("centre_q0_a");
    edge_small_v = plusarg_real("edge_small_v");
    edge_large_v = plusarg_real("edge_large_v");
    rise_small_c = plusarg_real("rise_small_c");
    fall_small_c = plusarg_real("fall_small_c");
    rise_large_c = plusarg_real("rise_large_c");
    fall_large_c = plusarg_real("fall_large_c");
    cmp_offset_v = plusarg_real("cmp_offset_v");
    cmp_noise_v = plusarg_real("cmp_noise_v");

    if (period_s <= 0.0 || c1_f <= 0.0 || c2_f <= 0.0 || r12_ohm <= 0.0 || photodiode_shunt_ohm <= 0.0)
      $fatal(1, "dsm_model: period_s, c1_f, c2_f, r12_ohm and photodiode_shunt_ohm must be positive");
    if (x1_min_v >= x1_max_v || x2_min_v >= x2_max_v)
      $fatal(1, "dsm_model: each output limit must lie below its maximum");
    if (edge_large_v <= edge_small_v)
      $fatal(1, "dsm_model: edge_large_v must exceed edge_small_v");

    iin_dc_a = plusarg_real("iin_dc_a");
    iin_peak_a = plusarg_real("iin_peak_a");
    iin_hz = plusarg_real("iin_hz");

    if (!$value$plusargs("noise=%s", noise_path))
      $fatal(1, "dsm_model: +noise= is missing");
    noise_file = $fopen(noise_path, "r");
    if (noise_file == 0)
      $fatal(1, "dsm_model: cannot open noise file %s", noise_path);
    loaded = 1'b1;
  end

  // loop equations
  function automatic real photocurrent(input real time_s);
    return iin_dc_a + iin_peak_a * $sin(2.0 * PI * iin_hz * time_s);
  endfunction

  function automatic real mean_photocurrent(input real from_s, input real to_s);
    real omega;
    omega = 2.0 * PI * iin_hz;
    if (omega == 0.0 || to_s <= from_s)
      return photocurrent(from_s);
    return iin_dc_a + iin_peak_a * ($cos(omega * from_s) - $cos(omega * to_s)) / (omega * (to_s - from_s));
  endfunction

  // edge charge against the comparator input, linear between the two points
  function automatic real edge_charge(input real overdrive_v, input real small_c, input real large_c);
    real fraction;
    fraction = (overdrive_v - edge_small_v) / (edge_large_v - edge_small_v);
    if (fraction < 0.0)
      fraction = 0.0;
    if (fraction > 1.0)
      fraction = 1.0;
    return small_c + fraction * (large_c - small_c);
  endfunction

  function automatic real clip(input real value, input real low, input real high);
    if (value < low)
      return low;
    if (value > high)
      return high;
    return value;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic integrate(input real from_s, input real to_s);
    int  steps;
    real step_s;
    real time_s;
    real shunt_a;
    real shot_a;
    real dac1_a;
    real dac2_a;
    real centre_a;
    real edge_a;
    real input_a;
    real v1_before;
    real limited;
    bit  clipped;

    if (!decided)
      $fatal(1, "dsm_model: rst_n rose before the first rising clock edge decided q");
    read_noise();

    steps = int'(SUBSTEPS * (to_s - from_s) / period_s);
    if (steps < 1)
      steps = 1;
    step_s = (to_s - from_s) / steps;

    // one-sided 2qI averaged over a clock
    shot_a = $sqrt(ELECTRON_CHARGE * magnitude(mean_photocurrent(from_s, to_s)) / period_s) * shot_unit;
    shunt_a = (vdd_v - vcm_v) / photodiode_shunt_ohm;
    dac1_a = held ? dac1_on_a : dac1_off_a;
    dac2_a = held ? dac2_off_a : dac2_on_a;
    centre_a = held ? centre_q1_a : centre_q0_a;

    for (int k = 0; k < steps; k++) begin
      time_s = from_s + (k + 0.5) * step_s;
      edge_a = k == 0 ? edge_charge_c / step_s : 0.0;
      input_a = photocurrent(time_s) + circuit_noise_a + shot_a + shunt_a;

      v1_before = v1;
      v1 += step_s / c1_f * (-(input_a - dac1_a - edge_a) - g1_s * v1);
      limited = clip(v1, x1_min_v, x1_max_v);
      clipped = limited != v1;
      v1 = limited;

      // v1 taken at the middle of the sub-step
      v2 += step_s / c2_f * (-(0.5 * (v1_before + v1) / r12_ohm + centre_a - dac2_a) - g2_s * v2);
      limited = clip(v2, x2_min_v, x2_max_v);
      clipped |= limited != v2;
      v2 = limited;

      substeps++;
      if (clipped)
        clipped_substeps++;
      if (v1 < v1_low) v1_low = v1;
      if (v1 > v1_high) v1_high = v1;
      if (v2 < v2_low) v2_low = v2;
      if (v2 > v2_high) v2_high = v2;
    end
    edge_charge_c = 0.0;
  endtask

  task automatic decide(input real unit);
    logic next;
    next = v2 + cmp_noise_v * unit > cmp_offset_v;
    if (decided && next != held && rst_n === 1'b1)
      edge_charge_c = next ? edge_charge(magnitude(v2 - cmp_offset_v), rise_small_c, rise_large_c)
                           : edge_charge(magnitude(v2 - cmp_offset_v), fall_small_c, fall_large_c);
    else
      edge_charge_c = 0.0;
    held = next;
    decided = 1'b1;
    q <= #(Q_DELAY_NS) next;
  endtask

  // Under Verilator 5.046, $realtime times a real constant is truncated to whole
  // time units, so the time passes through a real variable first.
  function automatic real now_s();
    real now_ns;
    now_ns = $realtime;
    return now_ns * 1e-9;
  endfunction

  // integrators shorted while rst_n is low
  always @(negedge rst_n) begin
    v1 = 0.0;
    v2 = 0.0;
  end

  always @(posedge rst_n) begin
    v1 = 0.0;
    v2 = 0.0;
    edge_charge_c = 0.0;
    start_s = now_s();
  end

  always @(posedge clk) begin
    if (!loaded)
      $fatal(1, "dsm_model: clock edge before the parameters were read");
    if (rst_n === 1'b1) begin
      integrate(start_s, now_s());
      start_s = now_s();
      decide(comparator_unit);
    end else begin
      v1 = 0.0;
      v2 = 0.0;
      decide(0.0);
    end
  end

  final begin
    $display("dsm_model v1_min_v = %.6e", v1_low);
    $display("dsm_model v1_max_v = %.6e", v1_high);
    $display("dsm_model v2_min_v = %.6e", v2_low);
    $display("dsm_model v2_max_v = %.6e", v2_high);
    $display("dsm_model substeps = %0d", substeps);
    $display("dsm_model clipped_substeps = %0d", clipped_substeps);
  end

endmodule
