// SAR control testbench
`timescale 1ns/1ps

module sar_ctrl_tb;

  localparam real PERIOD   = 125.0;
  localparam real SETTLE   = 2.0;
  localparam real VREF     = 1.0;
  localparam int  INPUTS   = 14;
  localparam int  REPORTED = 20;

  // Rows of the timing table, and the extra checks
  localparam int ROW_RESET_HOLD  = 0;
  localparam int ROW_C0_RISE     = 1;
  localparam int ROW_C0_FALL     = 2;
  localparam int ROW_C1_RISE     = 3;
  localparam int ROW_C1_FALL     = 4;
  localparam int ROW_C2_C4       = 5;
  localparam int ROW_C5_RISE     = 6;
  localparam int ROW_C5_FALL     = 7;
  localparam int ROW_TRIAL_RISE  = 8;
  localparam int ROW_TRIAL_FALL  = 9;
  localparam int ROW_BETWEEN     = 10;
  localparam int ROW_CODES       = 11;
  localparam int ROW_FIRST_CODE  = 12;
  localparam int ROW_RESET_ENTRY = 13;
  localparam int ROW_R6          = 14;
  localparam int ROWS            = 15;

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

  sar_ctrl dut (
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

  always #(PERIOD / 2.0) clk = ~clk;

  // Inputs in LSB of VREF / 1024, with the codes they must give
  real input_lsb [INPUTS] = '{300.5, 0.0, 1024.0, 512.5, 341.5, 682.5, 0.5,
                              1.5, 1022.5, 1023.5, 1100.0, 127.5, 896.5, 511.5};
  int  input_code [INPUTS] = '{300, 0, 1023, 512, 341, 682, 0,
                               1, 1022, 1023, 1023, 127, 896, 511};

  int failures = 0;
  int row_checks [ROWS];
  int row_failures [ROWS];

  function automatic string row_name(int row);
    case (row)
      ROW_RESET_HOLD:  return "reset and synchronizer";
      ROW_C0_RISE:     return "c0 rise";
      ROW_C0_FALL:     return "c0 fall";
      ROW_C1_RISE:     return "c1 rise";
      ROW_C1_FALL:     return "c1 fall";
      ROW_C2_C4:       return "c2 to c4";
      ROW_C5_RISE:     return "c5 rise";
      ROW_C5_FALL:     return "c5 fall";
      ROW_TRIAL_RISE:  return "c6 to c15 rise";
      ROW_TRIAL_FALL:  return "c6 to c15 fall";
      ROW_BETWEEN:     return "no change between edges";
      ROW_CODES:       return "codes";
      ROW_FIRST_CODE:  return "first code after power-up";
      ROW_RESET_ENTRY: return "reset entry";
      ROW_R6:          return "R6 reset mid-conversion";
      default:         return "unknown";
    endcase
  endfunction

  task automatic fail(int row, string message);
    failures++;
    row_failures[row]++;
    if (failures <= REPORTED)
      $display("FAIL %t [%s] %s", $realtime, row_name(row), message);
  endtask

  // Convert with the ideal analog model
  // Without +params the model has ideal unit capacitors, no offset and no
  // noise, and comp is 1 when vin is above the trial level.
  real vin = 0.0;

  surcap_model analog (
    .clk       (clk),
    .az        (az),
    .trk_lo    (trk_lo),
    .trk_msb   (trk_msb),
    .dac       (dac),
    .stb_en    (stb_en),
    .vin       (vin),
    .vin_slope (0.0),
    .comp      (comp)
  );

  // Track the expected state from the timing table
  bit         running = 1'b0;
  bit         fresh = 1'b1;
  bit         completed = 1'b0;
  int         release_rises = 0;
  int         cycle = 0;
  int         code_now = 0;
  int         code_next = 0;
  int         conversions = 0;
  logic [9:0] expected_dac = '0;
  logic [9:0] expected_data = '0;
  real        last_edge = 0.0;
  real        code_vin_lsb = 0.0;
  real        next_vin_lsb = 0.0;
  event       conversion_start;
  event       conversion_done;

  always @(negedge rst_n) begin
    running = 1'b0;
    fresh = 1'b1;
    completed = 1'b0;
    release_rises = 0;
    cycle = 0;
    expected_dac = '0;
    expected_data = '0;
    last_edge = $realtime;
    #1 check_outputs(ROW_RESET_ENTRY, 1'b0);
  end

  task automatic expect_bit(int row, string name, logic actual, logic expected);
    if (actual !== expected)
      fail(row, $sformatf("%s is %b, expected %b (c%0d)", name, actual, expected, cycle));
  endtask

  task automatic expect_word(int row, string name, logic [9:0] actual, logic [9:0] expected);
    if (actual !== expected)
      fail(row, $sformatf("%s is %b, expected %b (c%0d)", name, actual, expected, cycle));
  endtask

  task automatic check_outputs(int row, bit high);
    bit expected_az;
    bit expected_trk_lo;
    bit expected_trk_msb;
    bit expected_stb_en;
    bit expected_done;

    if (!running) begin
      expected_az = 1'b1;
      expected_trk_lo = 1'b1;
      expected_trk_msb = 1'b1;
      expected_stb_en = 1'b0;
    end else if (high) begin
      expected_az = (cycle <= 4);
      expected_trk_lo = (cycle <= 5);
      expected_trk_msb = (cycle >= 2 && cycle <= 5) || (fresh && cycle == 1);
      expected_stb_en = (cycle >= 6);
    end else begin
      expected_az = (cycle <= 4);
      expected_trk_lo = (cycle <= 4);
      expected_trk_msb = (cycle >= 1 && cycle <= 4);
      expected_stb_en = (cycle >= 5 && cycle <= 14);
    end
    expected_done = running && cycle == 0 && completed;

    row_checks[row]++;
    expect_bit(row, "az", az, expected_az);
    expect_bit(row, "trk_lo", trk_lo, expected_trk_lo);
    expect_bit(row, "trk_msb", trk_msb, expected_trk_msb);
    expect_bit(row, "stb_en", stb_en, expected_stb_en);
    expect_bit(row, "done", done, expected_done);
    expect_word(row, "dac", dac, expected_dac);
    expect_word(row, "data", data, expected_data);
  endtask

  function automatic int edge_row(bit high);
    if (!running)
      return ROW_RESET_HOLD;
    if (high)
      case (cycle)
        0:       return ROW_C0_RISE;
        1:       return ROW_C1_RISE;
        5:       return ROW_C5_RISE;
        default: return (cycle >= 6) ? ROW_TRIAL_RISE : ROW_C2_C4;
      endcase
    case (cycle)
      0:       return ROW_C0_FALL;
      1:       return ROW_C1_FALL;
      5:       return ROW_C5_FALL;
      default: return (cycle >= 6) ? ROW_TRIAL_FALL : ROW_C2_C4;
    endcase
  endfunction

  always @(posedge clk) begin
    last_edge = $realtime;
    if (rst_n === 1'b1) begin
      if (!running) begin
        release_rises++;
        // Expect c1 on the third rise: two synchronizer stages come first
        if (release_rises == 3) begin
          running = 1'b1;
          cycle = 1;
          -> conversion_start;
        end
      end else begin
        cycle = (cycle + 1) % 16;
        if (cycle == 0 && completed) begin
          expected_data = expected_dac;
          -> conversion_done;
        end
        if (cycle == 1)
          -> conversion_start;
        if (cycle == 5)
          code_now = code_next;
      end
    end
    #(SETTLE) check_outputs(edge_row(1'b1), 1'b1);
  end

  always @(negedge clk) begin
    last_edge = $realtime;
    if (running) begin
      if (cycle == 5) begin
        expected_dac = 10'b10_0000_0000;
        fresh = 1'b0;
      end else if (cycle >= 6) begin
        expected_dac[15 - cycle] = code_now[15 - cycle];
        if (cycle < 15)
          expected_dac[14 - cycle] = 1'b1;
        else
          completed = 1'b1;
      end
    end
    #(SETTLE) check_outputs(edge_row(1'b0), 1'b0);
  end

  // Catch outputs that move away from a clock or reset edge
  always @(az, trk_lo, trk_msb, dac, stb_en, data, done) begin
    row_checks[ROW_BETWEEN]++;
    if ($realtime - last_edge > 1.0)
      fail(ROW_BETWEEN, $sformatf("outputs moved %.3f ns after the last edge", $realtime - last_edge));
  end

  // Check each finished code
  always @(conversion_done) begin
    #(SETTLE);
    conversions++;
    row_checks[ROW_CODES]++;
    if (data !== 10'(code_now) || done !== 1'b1)
      fail(ROW_CODES, $sformatf("code %0d with done %b, expected %0d", data, done, code_now));
    if (conversions == 1) begin
      row_checks[ROW_FIRST_CODE]++;
      if (data !== 10'(code_now))
        fail(ROW_FIRST_CODE, $sformatf("first code %0d, expected %0d", data, code_now));
    end
    $display("%t: conversion %0d, vin %.2f LSB, code %0d, expected %0d",
             $realtime, conversions, code_vin_lsb, data, code_now);
  end

  always @(posedge clk)
    if (running && cycle == 5)
      code_vin_lsb = next_vin_lsb;

  task automatic apply_input(int index);
    next_vin_lsb = input_lsb[index];
    vin = input_lsb[index] * VREF / 1024.0;
    code_next = input_code[index];
  endtask

  // Check R6 after a reset that aborts a conversion
  // No done may come before the first whole conversion, and the tracking
  // switches must stay closed from reset until c5.
  task automatic check_restart(int index);
    real first_rise;
    real az_open;
    real lo_open;
    real msb_open;

    @(negedge clk);
    #20 rst_n = 1'b1;
    row_checks[ROW_R6]++;

    fork
      begin
        @(posedge clk) first_rise = $realtime;
      end
      begin
        @(negedge az) az_open = $realtime;
      end
      begin
        @(negedge trk_lo) lo_open = $realtime;
      end
      begin
        @(negedge trk_msb) msb_open = $realtime;
      end
      begin
        @(posedge done);
        if (!(running && cycle == 0 && completed))
          fail(ROW_R6, "done rose before a whole conversion");
      end
    join

    // Expect az to open on the seventh rise: two synchronizer stages, then c1 to c5
    if (!near(az_open, first_rise + 6.0 * PERIOD))
      fail(ROW_R6, $sformatf("az opened %.1f ns after the first rise", az_open - first_rise));
    if (!near(lo_open, az_open + PERIOD / 2.0) || !near(msb_open, lo_open))
      fail(ROW_R6, $sformatf("tracking opened at %.1f and %.1f ns, az at %.1f ns",
                             lo_open, msb_open, az_open));
    #(SETTLE);
    if (data !== 10'(input_code[index]))
      fail(ROW_R6, $sformatf("first code after reset %0d, expected %0d", data, input_code[index]));
    $display("%t: restart checked, az opened %.1f ns after the first rise",
             $realtime, az_open - first_rise);
  endtask

  function automatic bit near(real actual, real target);
    return actual >= target && actual - target <= 1.0;
  endfunction

  task automatic assert_reset();
    last_edge = $realtime;
    rst_n = 1'b0;
  endtask

  initial begin
    // Assert reset with a nonblocking write at time 0
    // Every flop process is then already waiting, so the x-to-0 step is seen
    // as a falling edge.
    rst_n <= 1'b0;
    $timeformat(-9, 1, " ns", 10);
    $display("%t: power-up, reset asserted", $realtime);
    apply_input(0);
    repeat (3) @(negedge clk);
    #20 rst_n = 1'b1;
    $display("%t: reset released", $realtime);

    // Convert every input in turn
    for (int index = 1; index < INPUTS; index++) begin
      @(conversion_done);
      #10 apply_input(index);
    end

    // Reset mid-conversion, during the bit trials
    @(conversion_done);
    #10 apply_input(5);
    wait (running && cycle == 9);
    @(negedge clk);
    #20 assert_reset();
    $display("%t: R6 reset during c9", $realtime);
    apply_input(4);
    repeat (2) @(negedge clk);
    check_restart(4);

    // Reset while done is high
    apply_input(3);
    @(conversion_done);
    #20 assert_reset();
    $display("%t: reset during c0", $realtime);
    apply_input(12);
    repeat (2) @(negedge clk);
    check_restart(12);

    // Finish with one plain conversion
    apply_input(7);
    @(conversion_done);
    #(PERIOD);
    report();
  end

  task automatic report();
    $display("");
    $display("%-28s %8s %8s", "check", "samples", "failures");
    for (int row = 0; row < ROWS; row++) begin
      if (row_checks[row] == 0)
        fail(row, "never checked");
      $display("%-28s %8d %8d", row_name(row), row_checks[row], row_failures[row]);
    end
    $display("failures = %0d", failures);
    $finish(0);
  endtask

  // Stop a bench that hangs
  initial begin
    #(200_000.0);
    fail(ROW_CODES, "time-out");
    report();
  end

endmodule
