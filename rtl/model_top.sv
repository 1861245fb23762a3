// Surcap converter model
`timescale 1ns/1ps

module model_top;

  localparam real PERIOD = 125.0;
  localparam real CONVERSION = 16.0 * PERIOD;
  localparam real PI = 3.14159265358979;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       comp;
  logic       az;
  logic       trk_lo;
  logic       trk_msb;
  logic [9:0] dac;
  logic       stb_en;
  logic [9:0] data;
  logic       done;
  real        vin = 0.0;
  real        vin_slope = 0.0;

  sar_ctrl control (
    .clk     (clk),
    .rst_n   (rst_n),
    .comp    (comp),
    .az      (az),
    .trk_lo  (trk_lo),
    .trk_msb (trk_msb),
    .dac     (dac),
    .stb_en  (stb_en),
    .data    (data),
    .done    (done)
  );

  surcap_model analog (
    .clk       (clk),
    .az        (az),
    .trk_lo    (trk_lo),
    .trk_msb   (trk_msb),
    .dac       (dac),
    .stb_en    (stb_en),
    .vin       (vin),
    .vin_slope (vin_slope),
    .comp      (comp)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  string stimulus;
  string out_path;
  int    out_file;
  int    count = 4096;
  int    skip = 2;
  int    signal_bin;
  real   amplitude = 0.45;
  real   center = 0.5;
  real   ramp_from;
  real   ramp_to;
  real   levels [$];
  real   slopes [$];
  int    samples_taken = 0;
  int    conversions = 0;
  int    progress_step;

  // Read plusargs, strictly
  task automatic real_plusarg(input string name, inout real value, input bit required);
    string word;
    bit    ok;
    if ($value$plusargs({name, "=%s"}, word)) begin
      analog.parse_real(word, value, ok);
      if (!ok)
        $fatal(1, "model_top: +%s=%s is not a number", name, word);
    end else if (required)
      $fatal(1, "model_top: +%s is needed for +stimulus=%s", name, stimulus);
  endtask

  task automatic count_plusarg(input string name, inout int value, input bit required);
    string           word;
    bit              ok;
    longint unsigned whole;
    if ($value$plusargs({name, "=%s"}, word)) begin
      analog.parse_whole(word, whole, ok);
      ok = ok && whole < 64'h8000_0000;
      value = int'(whole);
      if (!ok)
        $fatal(1, "model_top: +%s=%s is not a whole number", name, word);
    end else if (required)
      $fatal(1, "model_top: +%s is needed for +stimulus=%s", name, stimulus);
  endtask

  // Read one level a line, and its slope in V/s if given
  task automatic read_levels(string path);
    int    file;
    int    line_number = 0;
    string line;
    string word;
    string second;
    string rest;
    real   value;
    real   slope;
    bit    ok;
    bit    good;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "model_top: cannot open list %s", path);
    while ($fgets(line, file)) begin
      line_number++;
      line = analog.strip_comment(line);
      case ($sscanf(line, "%s %s %s", word, second, rest))
        0, -1: continue;
        1: begin
          analog.parse_real(word, value, ok);
          slope = 0.0;
          if (!ok)
            $fatal(1, "model_top: %s line %0d: not a number: %s", path, line_number, line);
        end
        2: begin
          analog.parse_real(word, value, ok);
          analog.parse_real(second, slope, good);
          if (!ok || !good)
            $fatal(1, "model_top: %s line %0d: not a number: %s", path, line_number, line);
        end
        default: $fatal(1, "model_top: %s line %0d: expected a level and a slope at most: %s",
                        path, line_number, line);
      endcase
      levels.push_back(value);
      slopes.push_back(slope);
    end
    $fclose(file);
    if (levels.size() == 0)
      $fatal(1, "model_top: %s holds no level", path);
  endtask

  task automatic read_stimulus();
    string list_path;
    real   low;
    real   high;

    if (!$value$plusargs("stimulus=%s", stimulus))
      $fatal(1, "model_top: +stimulus=sine, ramp or list is needed");
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "model_top: +out=FILE is needed");
    count_plusarg("skip", skip, 1'b0);

    if (stimulus == "sine") begin
      count_plusarg("bin", signal_bin, 1'b1);
      count_plusarg("count", count, 1'b0);
      real_plusarg("amplitude", amplitude, 1'b0);
      real_plusarg("center", center, 1'b0);
      if (signal_bin < 1 || 2 * signal_bin >= count)
        $fatal(1, "model_top: bin %0d is not between DC and Nyquist of %0d samples",
               signal_bin, count);
      low = center - amplitude;
      high = center + amplitude;
      $display("model_top: sine in bin %0d of %0d, %g V about %g V, %g kHz",
               signal_bin, count, amplitude, center,
               real'(signal_bin) * 1.0e6 / CONVERSION / count);
    end else if (stimulus == "ramp") begin
      count_plusarg("count", count, 1'b1);
      real_plusarg("from", ramp_from, 1'b1);
      real_plusarg("to", ramp_to, 1'b1);
      low = (ramp_from < ramp_to) ? ramp_from : ramp_to;
      high = (ramp_from < ramp_to) ? ramp_to : ramp_from;
      $display("model_top: ramp from %g V to %g V over %0d conversions",
               ramp_from, ramp_to, count);
    end else if (stimulus == "list") begin
      if (!$value$plusargs("list=%s", list_path))
        $fatal(1, "model_top: +list=FILE is needed for +stimulus=list");
      if ($test$plusargs("count="))
        $fatal(1, "model_top: +count is not used with +stimulus=list");
      read_levels(list_path);
      count = levels.size();
      low = levels[0];
      high = levels[0];
      foreach (levels[index]) begin
        low = (levels[index] < low) ? levels[index] : low;
        high = (levels[index] > high) ? levels[index] : high;
      end
      $display("model_top: %0d levels from %s", count, list_path);
    end else
      $fatal(1, "model_top: unknown stimulus %s", stimulus);

    if (count < 1)
      $fatal(1, "model_top: +count must be at least 1");
    analog.set_vin_range(low, high);
  endtask

  // Set vin and its slope for a counted sample
  // Skipped conversions take the first counted level.
  task automatic set_input(int sample);
    real phase;

    if (sample < 0)
      sample = 0;
    if (stimulus == "sine") begin
      phase = 2.0 * PI * real'((longint'(signal_bin) * sample) % count) / count;
      vin = center + amplitude * $sin(phase);
      vin_slope = amplitude * $cos(phase) * 2.0 * PI * signal_bin / (count * CONVERSION * 1.0e-9);
    end else if (stimulus == "ramp") begin
      vin = ramp_from + (ramp_to - ramp_from) * sample / count;
      vin_slope = (ramp_to - ramp_from) / (count * CONVERSION * 1.0e-9);
    end else begin
      sample = (sample < levels.size()) ? sample : levels.size() - 1;
      vin = levels[sample];
      vin_slope = slopes[sample];
    end
  endtask

  initial begin
    // Assert reset at time 0 with a nonblocking write
    // The flops' processes are waiting by then and take the step from x to 0
    // as a falling edge.
    rst_n <= 1'b0;
    read_stimulus();
    progress_step = (count >= 8) ? count / 4 : count;
    out_file = $fopen(out_path, "w");
    if (out_file == 0)
      $fatal(1, "model_top: cannot write %s", out_path);
    set_input(-skip);

    // Release reset between clock edges, as the transistor benches do
    repeat (3) @(negedge clk);
    #17.5 rst_n = 1'b1;
    $display("model_top: reset released at %0.1f ns, %0d conversions skipped, %0d counted",
             $realtime, skip, count);

    // Stop a run that hangs
    #((skip + count + 4) * CONVERSION);
    $fatal(1, "model_top: only %0d of %0d conversions came out", conversions, skip + count);
  end

  // Step the input after each sample
  always @(negedge az) begin
    samples_taken++;
    #1 set_input(samples_taken - skip);
  end

  // Write each counted code
  always @(negedge clk)
    if (done === 1'b1) begin
      conversions++;
      if (conversions > skip) begin
        if ($isunknown(data))
          $fatal(1, "model_top: conversion %0d gave an unknown code %b", conversions, data);
        $fdisplay(out_file, "%0d", data);
        if ((conversions - skip) % progress_step == 0)
          $display("model_top: %0d of %0d codes", conversions - skip, count);
      end
      if (conversions == skip + count) begin
        $fclose(out_file);
        $display("model_top: codes in %s", out_path);
        $finish(0);
      end
    end

endmodule
