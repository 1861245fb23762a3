// Surcap analog model
`timescale 1ns/1ps

module surcap_model (
  input  logic       clk,
  input  logic       az,
  input  logic       trk_lo,
  input  logic       trk_msb,
  input  logic [9:0] dac,
  input  logic       stb_en,
  input  real        vin,
  input  real        vin_slope,
  output logic       comp
);

  localparam int  BITS = 10;
  localparam int  NAMES = 25;
  localparam real UNIT = 2.0e-15;

  // Index of each name
  localparam int VREF = 0;
  localparam int TEMP_C = 1;
  localparam int C_BIT9 = 2;
  localparam int C_DUMMY = 12;
  localparam int C_TOP = 13;
  localparam int OFFSET_V = 14;
  localparam int NOISE_SAMPLED_V = 15;
  localparam int NOISE_DECISION_V = 16;
  localparam int NOISE_INPUT_V = 17;
  localparam int TAU_SOURCE_S = 18;
  localparam int TAU_LOOP_S = 19;
  localparam int C_SWITCH = 20;
  localparam int DECISION_S = 21;
  localparam int SETTLE = 22;
  localparam int SEED = 23;
  localparam int RON = 24;

  string names [NAMES] = '{"vref", "temp_c",
                           "c_bit9", "c_bit8", "c_bit7", "c_bit6", "c_bit5",
                           "c_bit4", "c_bit3", "c_bit2", "c_bit1", "c_bit0",
                           "c_dummy", "c_top", "offset_v", "noise_sampled_v",
                           "noise_decision_v", "noise_input_v", "tau_source_s",
                           "tau_loop_s", "c_switch", "decision_s", "settle", "seed",
                           "ron"};

  real             vref = 1.0;
  real             temp_c = 27.0;
  real             c_bit [BITS];
  real             c_dummy = UNIT;
  real             c_top = 0.0;
  real             offset_v = 0.0;
  real             noise_sampled_v = 0.0;
  real             noise_decision_v = 0.0;
  real             noise_input_v = 0.0;
  real             tau_source_s = 0.0;
  real             tau_loop_s = 0.0;
  real             c_switch = 0.0;
  real             decision_s = 20.0e-9;
  real             settle = 0.0;
  longint unsigned seed = 1;
  real             ron_vin [$];
  real             ron_ohm [$];

  longint unsigned state;
  bit              ron_hold = 1'b0;
  bit              ron_ready = 1'b0;
  bit              range_given = 1'b0;
  real             range_low;
  real             range_high;
  real             ron_held;

  real sampled = 0.0;
  real stored_noise = 0.0;
  real previous_top = 0.0;

  initial comp = 1'b0;

  // Set the ideal defaults, then read the file
  initial begin
    string path;

    for (int index = 0; index < BITS; index++)
      c_bit[index] = UNIT * real'(1 << index);
    ron_vin.push_back(0.0);
    ron_ohm.push_back(0.0);
    ron_vin.push_back(1.0);
    ron_ohm.push_back(0.0);

    if ($value$plusargs("params=%s", path))
      read_parameters(path);
    else
      $display("model: ideal parameters, no +params given");
    state = seed;
    ron_hold = $test$plusargs("ron_mean");
  end

  function automatic string strip_comment(string line);
    for (int index = 0; index < line.len(); index++)
      if (line[index] == "#")
        return line.substr(0, index - 1);
    return line;
  endfunction

  task automatic parse_real(input string word, output real value, output bit ok);
    string rest;
    ok = $sscanf(word, "%f%s", value, rest) == 1;
  endtask

  task automatic parse_whole(input string word, output longint unsigned value, output bit ok);
    string rest;
    ok = word.len() > 0 && word.len() < 19;
    for (int index = 0; index < word.len(); index++)
      if (word[index] < "0" || word[index] > "9")
        ok = 1'b0;
    if (ok)
      ok = $sscanf(word, "%d%s", value, rest) == 1;
  endtask

  task automatic read_parameters(string path);
    int    file;
    int    line_number = 0;
    int    count;
    int    found;
    string line;
    string name;
    string first;
    string second;
    string extra;
    real   value;
    real   level;
    bit    ok;
    bit    good;
    bit    seen [NAMES];

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model: cannot open parameter file %s", path);
    ron_vin.delete();
    ron_ohm.delete();

    while ($fgets(line, file)) begin
      line_number++;

      // Drop the comment and split the rest into words
      line = strip_comment(line);
      count = $sscanf(line, "%s %s %s %s", name, first, second, extra);
      if (count <= 0)
        continue;

      found = -1;
      for (int index = 0; index < NAMES; index++)
        if (name == names[index])
          found = index;
      if (found < 0)
        $fatal(1, "model: %s line %0d: unknown name %s", path, line_number, name);
      if (found != RON && seen[found])
        $fatal(1, "model: %s line %0d: %s given twice", path, line_number, name);
      seen[found] = 1'b1;

      // Read a table row, the seed or a plain value
      if (found == RON) begin
        parse_real(first, level, ok);
        parse_real(second, value, good);
        if (count != 3 || !ok || !good)
          $fatal(1, "model: %s line %0d: expected ron VIN OHM: %s", path, line_number, line);
        if (ron_vin.size() > 0 && level <= ron_vin[ron_vin.size() - 1])
          $fatal(1, "model: %s line %0d: ron table vin must increase", path, line_number);
        if (value < 0.0)
          $fatal(1, "model: %s line %0d: negative on-resistance", path, line_number);
        ron_vin.push_back(level);
        ron_ohm.push_back(value);
      end else if (found == SEED) begin
        parse_whole(first, seed, ok);
        if (count != 2 || !ok)
          $fatal(1, "model: %s line %0d: expected seed and a whole number: %s",
                 path, line_number, line);
      end else begin
        parse_real(first, value, ok);
        if (count != 2 || !ok)
          $fatal(1, "model: %s line %0d: expected a name and one number: %s",
                 path, line_number, line);
        store(found, value);
      end
    end
    $fclose(file);

    for (int index = 0; index < NAMES; index++)
      if (!seen[index])
        $fatal(1, "model: %s has no %s", path, names[index]);
    check_ranges(path);
    report(path);
  endtask

  task automatic store(int index, real value);
    case (index)
      VREF:             vref = value;
      TEMP_C:           temp_c = value;
      C_DUMMY:          c_dummy = value;
      C_TOP:            c_top = value;
      OFFSET_V:         offset_v = value;
      NOISE_SAMPLED_V:  noise_sampled_v = value;
      NOISE_DECISION_V: noise_decision_v = value;
      NOISE_INPUT_V:    noise_input_v = value;
      TAU_SOURCE_S:     tau_source_s = value;
      TAU_LOOP_S:       tau_loop_s = value;
      C_SWITCH:         c_switch = value;
      DECISION_S:       decision_s = value;
      SETTLE:           settle = value;
      default:          c_bit[C_BIT9 + 9 - index] = value;
    endcase
  endtask

  task automatic check_ranges(string path);
    if (vref <= 0.0)
      $fatal(1, "model: %s: vref must be positive", path);
    for (int index = 0; index < BITS; index++)
      if (c_bit[index] <= 0.0)
        $fatal(1, "model: %s: c_bit%0d must be positive", path, index);
    if (c_dummy < 0.0 || c_top < 0.0 || c_switch < 0.0 || tau_source_s < 0.0 ||
        tau_loop_s < 0.0)
      $fatal(1, "model: %s: a capacitance or time constant is negative", path);
    if (noise_sampled_v < 0.0 || noise_decision_v < 0.0 || noise_input_v < 0.0)
      $fatal(1, "model: %s: a noise rms is negative", path);
    if (decision_s < 0.0)
      $fatal(1, "model: %s: decision_s is negative", path);
    if (settle < 0.0 || settle >= 1.0)
      $fatal(1, "model: %s: settle must be at least 0 and below 1", path);
  endtask

  task automatic report(string path);
    $display("model: parameters from %s", path);
    $display("model:   vref %g V, temp_c %g C", vref, temp_c);
    for (int index = BITS - 1; index >= 0; index--)
      $display("model:   c_bit%0d %g F", index, c_bit[index]);
    $display("model:   c_dummy %g F, c_top %g F", c_dummy, c_top);
    $display("model:   offset_v %g V", offset_v);
    $display("model:   noise_sampled_v %g V, noise_decision_v %g V, noise_input_v %g V",
             noise_sampled_v, noise_decision_v, noise_input_v);
    $display("model:   tau_source_s %g s, tau_loop_s %g s, c_switch %g F",
             tau_source_s, tau_loop_s, c_switch);
    $display("model:   decision_s %g s, settle %g, seed %0d", decision_s, settle, seed);
    for (int index = 0; index < ron_vin.size(); index++)
      $display("model:   ron at %g V: %g ohm", ron_vin[index], ron_ohm[index]);
  endtask

  // Take the range that +ron_mean averages over
  task automatic set_vin_range(real low, real high);
    range_low = low;
    range_high = high;
    range_given = 1'b1;
  endtask

  // Hold R_on at its mean over the input range
  task automatic hold_ron();
    real sum = 0.0;
    int  entries = 0;

    if (!range_given)
      $fatal(1, "model: +ron_mean needs the stimulus range from the top level");
    for (int index = 0; index < ron_vin.size(); index++)
      if (ron_vin[index] >= range_low && ron_vin[index] <= range_high) begin
        sum += ron_ohm[index];
        entries++;
      end
    if (entries == 0)
      $fatal(1, "model: +ron_mean: no ron entry between %g and %g V", range_low, range_high);
    ron_held = sum / entries;
    ron_ready = 1'b1;
    $display("model: R_on held at %g ohm, the mean of %0d entries from %g to %g V",
             ron_held, entries, range_low, range_high);
  endtask

  // Interpolate R_on, clamped to the table
  function automatic real on_resistance(real level);
    int last = ron_vin.size() - 1;

    if (ron_hold)
      return ron_held;
    if (level <= ron_vin[0])
      return ron_ohm[0];
    for (int index = 1; index <= last; index++)
      if (level <= ron_vin[index])
        return ron_ohm[index - 1] + (ron_ohm[index] - ron_ohm[index - 1]) *
               (level - ron_vin[index - 1]) / (ron_vin[index] - ron_vin[index - 1]);
    return ron_ohm[last];
  endfunction

  // Draw from splitmix64
  function automatic real uniform();
    longint unsigned mixed;

    state += 64'h9E37_79B9_7F4A_7C15;
    mixed = state;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D0_49BB_1331_11EB;
    mixed = mixed ^ (mixed >> 31);
    return (real'(mixed >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Draw a unit Gaussian by Box-Muller
  function automatic real gaussian();
    real radius = $sqrt(-2.0 * $ln(uniform()));
    return radius * $cos(2.0 * 3.14159265358979 * uniform());
  endfunction

  // Find each bottom plate
  // A plate whose input switch is still closed follows vin, which only
  // matters when the latch is strobed too early.
  function automatic real bottom_plate(int index);
    if (index == BITS - 1 ? trk_msb === 1'b1 : trk_lo === 1'b1)
      return vin;
    return (dac[index] === 1'b1) ? vref : 0.0;
  endfunction

  // Find the top plate's step from its sampled level
  // The reset loop holds the top plate while az is closed.
  function automatic real top_plate();
    real charge;
    real total;

    if (az !== 1'b0)
      return 0.0;
    charge = c_dummy * ((trk_lo === 1'b1 ? vin : 0.0) - sampled);
    total = c_dummy + c_top;
    for (int index = 0; index < BITS; index++) begin
      charge += c_bit[index] * (bottom_plate(index) - sampled);
      total += c_bit[index];
    end
    return charge / total;
  endfunction

  // Sample the input when az opens
  // The source, the input switch and the reset loop each lag the input, and
  // their sum is taken as a first-order tracking error against the slope that
  // the top level gives with vin.
  always @(negedge az) begin
    real lag;

    if (ron_hold && !ron_ready)
      hold_ron();
    lag = tau_source_s + on_resistance(vin) * c_switch + tau_loop_s;
    sampled = vin - lag * vin_slope + noise_input_v * gaussian();
    stored_noise = noise_sampled_v * gaussian();
    previous_top = 0.0;
  end

  // Decide at each strobe
  // The array has not finished the step from the last trial's level, and a
  // fraction settle of that step is still left when the latch fires.
  always @(posedge clk)
    if (stb_en === 1'b1) begin
      real top;
      real seen;

      top = top_plate();
      seen = top + settle * (previous_top - top) + stored_noise +
             noise_decision_v * gaussian();
      previous_top = top;
      comp <= #(decision_s * 1.0e9) (seen < offset_v);
    end

endmodule
