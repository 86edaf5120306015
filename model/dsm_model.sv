`timescale 1ns/1ps

// dsm_model is the real-number model of the modulator loop, with the two
// integrator outputs held as v1 = x1 - vcm and v2 = x2 - vcm. At every rising
// clock edge it first integrates the interval since the previous edge with the
// bit that held over it, in explicit Euler sub-steps, and then decides the new
// bit from v2. Circuit values come from +params, the input from plusargs and the
// noise of each clock from +noise, and anything missing or garbled is fatal.
module dsm_model (
  input  logic clk,
  input  logic rst_n,
  output logic q
);

  localparam int SUBSTEPS = 64;
  localparam real ELECTRON_CHARGE = 1.602176634e-19;
  localparam real PI = 3.14159265358979323846;
  localparam real Q_DELAY_NS = 5.0;

  localparam int PARAMETER_COUNT = 27;
  string parameter_names;
  string generator_names;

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

  // parameter file
  string parameter_path;
  real   parameter_values [PARAMETER_COUNT];
  bit    parameter_seen [PARAMETER_COUNT];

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

  // text parsing

  // Icarus reads "\r" as a plain r, so the control characters go by code.
  function automatic bit is_space(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic string without_comment(input string line);
    for (int k = 0; k < line.len(); k++)
      if (line[k] == "#")
        return line.substr(0, k - 1);
    return line;
  endfunction

  task automatic next_word(input string line, inout int position, output string word);
    int start;
    while (position < line.len() && is_space(line[position]))
      position++;
    start = position;
    while (position < line.len() && !is_space(line[position]))
      position++;
    word = line.substr(start, position - 1);
  endtask

  // sign, digits with an optional point, optional exponent
  function automatic bit is_number(input string word);
    int k;
    int digits;
    int exponent_digits;
    k = 0;
    digits = 0;
    if (k < word.len() && (word[k] == "+" || word[k] == "-"))
      k++;
    while (k < word.len() && is_digit(word[k])) begin
      k++;
      digits++;
    end
    if (k < word.len() && word[k] == ".") begin
      k++;
      while (k < word.len() && is_digit(word[k])) begin
        k++;
        digits++;
      end
    end
    if (digits == 0)
      return 1'b0;
    if (k < word.len() && (word[k] == "e" || word[k] == "E")) begin
      k++;
      exponent_digits = 0;
      if (k < word.len() && (word[k] == "+" || word[k] == "-"))
        k++;
      while (k < word.len() && is_digit(word[k])) begin
        k++;
        exponent_digits++;
      end
      if (exponent_digits == 0)
        return 1'b0;
    end
    return k == word.len();
  endfunction

  function automatic real number_from(input string word, input string what);
    real value;
    if (!is_number(word))
      $fatal(1, "dsm_model: %s: '%s' is not a number", what, word);
    void'($sscanf(word, "%f", value));
    return value;
  endfunction

  // position of name among the words of list, or -1
  function automatic int index_in(input string list, input string name);
    int count;
    int start;
    string names;
    names = list;
    count = 0;
    start = 0;
    for (int k = 0; k <= names.len(); k++)
      if (k == names.len() || names[k] == " ") begin
        if (k > start && names.substr(start, k - 1) == name)
          return count;
        count++;
        start = k + 1;
      end
    return -1;
  endfunction

  // also used by dsm_harness for its own plusargs
  function automatic real plusarg_real(input string name);
    string text;
    if (!$value$plusargs({name, "=%s"}, text))
      $fatal(1, "dsm_model: +%s= is missing", name);
    return number_from(text, {"+", name});
  endfunction

  // parameters
  task automatic load_parameters(input string path);
    int    file;
    int    line_number;
    int    position;
    int    index;
    int    equals;
    string line;
    string left;
    string right;
    string name;
    string value_word;
    string extra;
    string where;
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "dsm_model: cannot open parameter file %s", path);
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      $sformat(where, "%s line %0d", path, line_number);
      line = without_comment(line);
      position = 0;
      next_word(line, position, extra);
      if (extra == "")
        continue;

      equals = -1;
      for (int k = 0; k < line.len() && equals < 0; k++)
        if (line[k] == "=")
          equals = k;
      if (equals < 0)
        $fatal(1, "dsm_model: %s: no '=' in '%s'", where, line);
      left = line.substr(0, equals - 1);
      right = line.substr(equals + 1, line.len() - 1);

      position = 0;
      next_word(left, position, name);
      next_word(left, position, extra);
      if (name == "" || extra != "")
        $fatal(1, "dsm_model: %s: the name must be one word", where);
      position = 0;
      next_word(right, position, value_word);
      next_word(right, position, extra);
      if (extra != "")
        $fatal(1, "dsm_model: %s: text after the value of %s", where, name);

      if (index_in(generator_names, name) >= 0) begin
        void'(number_from(value_word, where));
        continue;
      end
      index = index_in(parameter_names, name);
      if (index < 0)
        $fatal(1, "dsm_model: %s: unknown parameter %s", where, name);
      if (parameter_seen[index])
        $fatal(1, "dsm_model: %s: %s is given twice", where, name);
      parameter_values[index] = number_from(value_word, where);
      parameter_seen[index] = 1'b1;
    end
    $fclose(file);
  endtask

  function automatic real value_of(input string name);
    int index;
    index = index_in(parameter_names, name);
    if (index < 0)
      $fatal(1, "dsm_model: no parameter is called %s", name);
    if (!parameter_seen[index])
      $fatal(1, "dsm_model: %s is missing from %s", name, parameter_path);
    return parameter_values[index];
  endfunction

  // noise of one clock
  task automatic read_noise();
    int    position;
    string line;
    string word;
    string where;
    real   values [3];
    do begin
      if ($fgets(line, noise_file) == 0)
        $fatal(1, "dsm_model: noise file %s ends after %0d lines", noise_path, noise_line);
      noise_line++;
      line = without_comment(line);
      position = 0;
      next_word(line, position, word);
    end while (word == "");
    $sformat(where, "%s line %0d", noise_path, noise_line);
    for (int k = 0; k < 3; k++) begin
      if (word == "")
        $fatal(1, "dsm_model: %s: three numbers are needed", where);
      values[k] = number_from(word, where);
      next_word(line, position, word);
    end
    if (word != "")
      $fatal(1, "dsm_model: %s: more than three numbers", where);
    circuit_noise_a = values[0];
    shot_unit = values[1];
    comparator_unit = values[2];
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
    for (int k = 0; k < PARAMETER_COUNT; k++)
      parameter_seen[k] = 1'b0;
    parameter_names = {
      "period_s vdd_v vcm_v photodiode_shunt_ohm ",
      "c1_f g1_s r12_ohm c2_f g2_s ",
      "x1_min_v x1_max_v x2_min_v x2_max_v ",
      "dac1_on_a dac1_off_a dac2_on_a dac2_off_a centre_q1_a centre_q0_a ",
      "edge_small_v edge_large_v rise_small_c fall_small_c rise_large_c fall_large_c ",
      "cmp_offset_v cmp_noise_v"
    };
    // read by the noise-sequence generator only
    generator_names = "noise_white_a2_per_hz noise_flicker_a2";

    if (!$value$plusargs("params=%s", parameter_path))
      $fatal(1, "dsm_model: +params= is missing");
    load_parameters(parameter_path);
    period_s = value_of("period_s");
    vdd_v = value_of("vdd_v");
    vcm_v = value_of("vcm_v");
    photodiode_shunt_ohm = value_of("photodiode_shunt_ohm");
    c1_f = value_of("c1_f");
    g1_s = value_of("g1_s");
    r12_ohm = value_of("r12_ohm");
    c2_f = value_of("c2_f");
    g2_s = value_of("g2_s");
    x1_min_v = value_of("x1_min_v");
    x1_max_v = value_of("x1_max_v");
    x2_min_v = value_of("x2_min_v");
    x2_max_v = value_of("x2_max_v");
    dac1_on_a = value_of("dac1_on_a");
    dac1_off_a = value_of("dac1_off_a");
    dac2_on_a = value_of("dac2_on_a");
    dac2_off_a = value_of("dac2_off_a");
    centre_q1_a = value_of("centre_q1_a");
    centre_q0_a = value_of("centre_q0_a");
    edge_small_v = value_of("edge_small_v");
    edge_large_v = value_of("edge_large_v");
    rise_small_c = value_of("rise_small_c");
    fall_small_c = value_of("fall_small_c");
    rise_large_c = value_of("rise_large_c");
    fall_large_c = value_of("fall_large_c");
    cmp_offset_v = value_of("cmp_offset_v");
    cmp_noise_v = value_of("cmp_noise_v");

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
