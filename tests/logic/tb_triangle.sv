`timescale 1ns/1ps
module tb_triangle;
  import kedss_pkg::*;

  localparam int LONG_HALF = 1500;

  logic        div_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [24:0] target = {5'd24, 20'd0};
  logic        enable = 1'b0;
  logic [3:0]  depth = 4'd4;
  logic        abort = 1'b0;
  logic [19:0] deviation, long_deviation;
  logic        active, long_active;

  always #12.5 div_clk = !div_clk;

  kedss_triangle dut (.*);

  // a longer half period needs a wider counter
  kedss_triangle #(.HALF_CYCLES (LONG_HALF)) u_long (
    .div_clk, .rst_n, .target, .enable, .depth, .abort,
    .deviation (long_deviation), .active (long_active)
  );

  string case_name;
  int    errors;
  int    passed = 0;
  int    failed = 0;

  task automatic begin_case(string name);
    case_name = name;
    errors    = 0;
  endtask

  task automatic end_case();
    if (errors == 0) begin
      $display("PASS %s", case_name);
      passed++;
    end else begin
      $display("FAIL %s (%0d errors)", case_name, errors);
      failed++;
    end
  endtask

  task automatic expect_true(bit condition, string what);
    if (!condition) begin
      errors++;
      if (errors <= 10)
        $display("  %s: %s at t = %0.1f ns", case_name, what, $realtime);
    end
  endtask

  task automatic step(int edges = 1);
    repeat (edges) @(posedge div_clk);
    #1;
  endtask

  // the step of a depth code written out from the definition: 0.125 % of the ratio a code over
  // 640 cycles, in 2^-40, with the word cut to 10 fraction bits and 2097 for 2^30 / 512000
  function automatic longint expected_step(logic [24:0] word, int code);
    return longint'(word >> 10) * code * 2097;
  endfunction

  task automatic stop_now();
    abort = 1'b1;
    step();
    abort = 1'b0;
  endtask

  longint level_step;
  int     k, rise_edges, high;

  initial begin
    begin_case("reset leaves zero deviation");
    #1 rst_n = 1'b0;
    #2;
    expect_true(deviation == 0 && !active && !$isunknown({deviation, active}), "zero and known in reset");
    step(2);
    rst_n = 1'b1;
    step(10);
    expect_true(deviation == 0 && !active, "idle without enable");
    end_case();

    begin_case("level is k steps up and back, one period of 1280 edges");
    level_step = expected_step(target, 4);
    enable = 1'b1;
    step();
    expect_true(active && dut.level == level_step, "first edge gives one step");
    for (k = 2; k <= 2 * SPREAD_CYCLES + 1; k++) begin
      step();
      if (k <= SPREAD_CYCLES)
        expect_true(dut.level == k * level_step, $sformatf("level at edge %0d", k));
      else if (k <= 2 * SPREAD_CYCLES)
        expect_true(dut.level == (2 * SPREAD_CYCLES + 1 - k) * level_step, $sformatf("level at edge %0d", k));
      else
        expect_true(dut.level == level_step, "the next period starts at one step");
      expect_true(deviation == 20'(dut.level >> 20) && deviation != 0, "deviation is the level's top");
    end
    end_case();

    begin_case("depth and target changes wait for the turn");
    step(100);
    depth  = 4'd8;
    target = {5'd18, 20'h4cccd};
    while (dut.count != 0) begin
      expect_true(dut.step == level_step, "old step inside the period");
      step();
    end
    step();
    expect_true(dut.step == expected_step(target, 8) && dut.level == expected_step(target, 8),
                "new step from the turn");
    end_case();

    begin_case("disable on the rising side runs on to the peak and back to zero");
    stop_now();
    enable = 1'b1;
    level_step = expected_step(target, 8);
    step(200);
    enable = 1'b0;
    rise_edges = 0;
    high = 0;
    k = 0;
    while (active && k < 3000) begin
      step();
      k++;
      if (deviation > high) begin
        high = deviation;
        rise_edges = k;
      end
    end
    expect_true(!active && deviation == 0 && dut.level == 0, "stopped at zero");
    expect_true(high == int'((SPREAD_CYCLES * level_step) >> 20), "the whole peak reached");
    expect_true(k == 2 * SPREAD_CYCLES - 200 + 1, $sformatf("stopped %0d edges after the disable", k));
    end_case();

    begin_case("an enable while stopping keeps the triangle running");
    enable = 1'b1;
    step(900);
    enable = 1'b0;
    step(100);
    enable = 1'b1;
    step(2 * SPREAD_CYCLES);
    expect_true(active && deviation != 0, "still running");
    end_case();

    begin_case("abort gives zero deviation on the next edge");
    for (int at = 1; at < 2 * SPREAD_CYCLES; at += 317) begin
      stop_now();
      enable = 1'b1;
      step(at);
      abort = 1'b1;
      step();
      expect_true(deviation == 0 && !active && dut.count == 0, $sformatf("zero after abort at edge %0d", at));
      abort = 1'b0;
      step();
      expect_true(dut.level == dut.step, "a new start is one step");
    end
    end_case();

    begin_case("depth 0 stays at zero");
    stop_now();
    depth = 4'd0;
    repeat (1000) begin
      step();
      expect_true(deviation == 0, "zero deviation");
    end
    depth = 4'd4;
    end_case();

    begin_case("a half period of 1500 needs and gets a 12-bit count");
    stop_now();
    target = {5'd24, 20'd0};
    step();
    k = 0;
    while (!(u_long.count == 0 && k > 10) && k < 4 * LONG_HALF) begin
      step();
      k++;
    end
    expect_true(k == 2 * LONG_HALF - 1, $sformatf("period of %0d edges", k + 1));
    expect_true($bits(u_long.count) == 12 && $bits(dut.count) == 11, "counter widths");
    end_case();

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
