`timescale 1ns/1ps
module tb_mash;
  import kedss_pkg::*;

  localparam real TDIV = 25.0;
  localparam longint ONE = 64'd1 << 20;

  logic        div_clk = 1'b0;
  logic        rst_n;
  logic        xfer_req = 1'b0;
  logic [24:0] xfer_target = TARGET_RESET;
  logic        xfer_hold = 1'b1;
  logic        xfer_spread = 1'b0;
  logic [3:0]  xfer_depth = DEPTH_RESET;
  logic        xfer_abort = 1'b1;
  logic        xfer_ack;
  logic [24:0] target;
  logic        hold, spread, abort;
  logic [3:0]  depth;
  logic [19:0] deviation = '0;
  logic [3:0]  p;

  always #(TDIV / 2) div_clk = !div_clk;

  kedss_mash dut (.*);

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

  function automatic logic [24:0] ratio(int nint, int nfrac);
    return {5'(nint), 20'(nfrac)};
  endfunction

  task automatic step(int cycles = 1);
    repeat (cycles) @(posedge div_clk);
    #1;
  endtask

  // reference side of the handshake; returns with the new word in force
  int load_edge;
  int ack_edge;
  int edge_count = 0;
  always @(posedge div_clk) edge_count++;

  task automatic transfer(logic [24:0] word, logic hold_bit);
    logic ack_before;
    @(negedge div_clk);
    ack_before  = xfer_ack;
    xfer_target = word;
    xfer_hold   = hold_bit;
    xfer_req    = !xfer_req;
    load_edge   = -1;
    while (xfer_ack == ack_before) begin
      step();
      if (load_edge < 0 && dut.req_seen == xfer_req)
        load_edge = edge_count;
    end
    ack_edge = edge_count;
  endtask

  // Hold first, so the accumulators are cleared, then load the word without hold and return
  // just after the load edge. The next edge is the first step from cleared accumulators.
  task automatic start_from_clear(logic [24:0] word);
    transfer(word, 1'b1);
    @(negedge div_clk);
    xfer_target = word;
    xfer_hold   = 1'b0;
    xfer_req    = !xfer_req;
    do step(); while (dut.req_seen != xfer_req);
  endtask

  task automatic apply_reset();
    rst_n = 1'b0;
    deviation = '0;
    xfer_req = 1'b0;
    xfer_target = TARGET_RESET;
    xfer_hold = 1'b1;
    step(2);
    rst_n = 1'b1;
    step(2);
  endtask

  // statistics of p over a run
  real mean_p;
  int  low_p, high_p, changes;
  task automatic run_stats(int cycles);
    logic [3:0] last;
    mean_p  = 0;
    low_p   = 15;
    high_p  = 0;
    changes = 0;
    last    = p;
    repeat (cycles) begin
      step();
      mean_p += p;
      if (p < low_p) low_p = p;
      if (p > high_p) high_p = p;
      if (p != last) changes++;
      last = p;
    end
    mean_p /= cycles;
  endtask

  // p against a known sequence, edge by edge
  task automatic expect_sequence(int expected[], string what);
    foreach (expected[n]) begin
      step();
      expect_true(p == expected[n], $sformatf("%s: p %0d at edge %0d, expected %0d", what, p, n + 1,
                                              expected[n]));
    end
  endtask

  // From cleared accumulators the double sum of (ratio - word) is exactly -acc2, so it stays in
  // (-1, 0] of the ratio. A first-order modulator or a wrong second stage drifts out of it.
  longint first_sum, double_sum, worst_sum;
  int     lowest, highest;
  task automatic run_double_sum(int cycles, logic [24:0] word, int seed);
    logic [24:0] used;
    first_sum  = 0;
    double_sum = 0;
    worst_sum  = 0;
    lowest     = 99;
    highest    = -99;
    repeat (cycles) begin
      used = word - {5'd0, deviation};
      step();
      first_sum  += longint'(p + 16) * ONE - longint'(used);
      double_sum += first_sum;
      if (double_sum < worst_sum) worst_sum = double_sum;
      expect_true(double_sum > -ONE && double_sum <= 0,
                  $sformatf("double sum %0d outside (-2^20, 0]", double_sum));
      if (int'(p) + 16 - int'(used[24:20]) < lowest) lowest = int'(p) + 16 - int'(used[24:20]);
      if (int'(p) + 16 - int'(used[24:20]) > highest) highest = int'(p) + 16 - int'(used[24:20]);
      if (seed != 0)
        deviation = 20'($urandom(seed) % 200000);
    end
  endtask

  int seed;
  int known[];
  logic [24:0] more_words[3] = '{{5'd18, 20'h00419}, {5'd23, 20'hffbe7}, {5'd21, 20'h55555}};

  initial begin
    begin_case("no unknown output after reset, p = 8");
    #3 rst_n = 1'b0;
    #1;
    expect_true(!$isunknown(p) && !$isunknown(xfer_ack), "known in reset");
    expect_true(p == 8, "p = 8 in reset");
    step(2);
    rst_n = 1'b1;
    repeat (50) begin
      step();
      expect_true(!$isunknown(p) && !$isunknown(xfer_ack) && p == 8, "p = 8 after reset");
    end
    end_case();

    begin_case("hold gives round(N.frac) with cleared accumulators");
    apply_reset();
    transfer(ratio(20, 20'h40000), 1'b0);
    step(37);
    transfer(ratio(23, 20'h80000), 1'b1);
    run_stats(100);
    expect_true(low_p == 8 && high_p == 8, "23.5 holds 24");
    expect_true(dut.acc1 == 0 && dut.acc2 == 0 && dut.carry2_delay == 0, "accumulators cleared in hold");
    transfer(ratio(18, 20'h7ffff), 1'b1);
    run_stats(50);
    expect_true(low_p == 2 && high_p == 2, "18.49999 holds 18");
    transfer(ratio(20, 20'h80000), 1'b1);
    run_stats(50);
    expect_true(low_p == 5 && high_p == 5, "20.5 holds 21");
    end_case();

    begin_case("integer target gives constant p = NINT - 16");
    apply_reset();
    transfer(ratio(24, 0), 1'b0);
    run_stats(1000);
    expect_true(low_p == 8 && high_p == 8, "24.0 gives p = 8");
    transfer(ratio(18, 0), 1'b0);
    run_stats(1000);
    expect_true(low_p == 2 && high_p == 2, "18.0 gives p = 2");
    end_case();

    // Known answers worked by hand from cleared accumulators. For 1/4 the carries of the second
    // stage fall on edges 3 and 6 and those of the first on 4 and 8, so the ratio rises on 3 and 6.
    begin_case("known p sequences from cleared accumulators");
    apply_reset();
    start_from_clear(ratio(20, 20'h40000));
    known = '{4, 4, 5, 4, 4, 5, 4, 4, 4, 4, 5, 4, 4, 5, 4, 4};
    expect_sequence(known, "20.25");
    start_from_clear(ratio(20, 20'h80000));
    known = '{4, 5, 5, 4, 4, 5, 5, 4, 4, 5, 5, 4};
    expect_sequence(known, "20.5");
    start_from_clear(ratio(20, 20'hc0000));
    known = '{4, 6, 4, 5, 5, 4, 6, 4, 4, 6, 4, 5, 5, 4, 6, 4};
    expect_sequence(known, "20.75");
    end_case();

    // With NFRAC = 1 the second accumulator holds n(n+1)/2 and first carries on edge 1448, so p
    // rises there by one, falls the edge after by one below NINT, and is NINT everywhere else.
    begin_case("known p sequence for the smallest fraction reaches NINT - 1");
    apply_reset();
    start_from_clear(ratio(18, 1));
    for (int n = 1; n <= 1460; n++) begin
      step();
      expect_true(p == (n == 1448 ? 3 : n == 1449 ? 1 : 2), $sformatf("p %0d at edge %0d", p, n));
    end
    end_case();

    begin_case("double sum of (p - word) bounded, both extremes reached");
    apply_reset();
    start_from_clear(ratio(20, 20'h4cccd));
    run_double_sum(4096, ratio(20, 20'h4cccd), 0);
    expect_true(lowest == -1 && highest == 2, $sformatf("20.3 ranges %0d to %0d", lowest, highest));
    $display("  20.3: lowest double sum %0.4f", real'(worst_sum) / real'(ONE));
    foreach (more_words[k]) begin
      start_from_clear(more_words[k]);
      run_double_sum(4096, more_words[k], 0);
      expect_true(lowest >= -1 && highest <= 2,
                  $sformatf("%h ranges %0d to %0d", more_words[k], lowest, highest));
    end
    end_case();

    begin_case("double sum bounded with a moving deviation");
    apply_reset();
    seed = 7;
    start_from_clear(ratio(22, 20'h2aaab));
    run_double_sum(4096, ratio(22, 20'h2aaab), seed);
    deviation = '0;
    expect_true(lowest == -1 && highest == 2, $sformatf("ranges %0d to %0d", lowest, highest));
    end_case();

    begin_case("fractional mean and range");
    apply_reset();
    transfer(ratio(20, 20'h40000), 1'b0);
    run_stats(4096);
    expect_true(mean_p > 4.248 && mean_p < 4.252, $sformatf("20.25 mean p %0.4f", mean_p));
    expect_true(low_p >= 3 && high_p <= 6 && changes > 1000, "20.25 dithers within -1 to +2");
    transfer(ratio(23, 20'he6666), 1'b0);
    run_stats(4096);
    expect_true(mean_p > 7.898 && mean_p < 7.902, $sformatf("23.9 mean p %0.4f", mean_p));
    expect_true(high_p <= 10, "23.9 stays within ratio 26");
    end_case();

    begin_case("handshake loads every field together, then p, then the acknowledge");
    apply_reset();
    xfer_spread = 1'b1;
    xfer_depth  = 4'd7;
    xfer_abort  = 1'b0;
    transfer(ratio(19, 0), 1'b1);
    expect_true(ack_edge - load_edge == 2, $sformatf("acknowledge %0d edges after the load", ack_edge - load_edge));
    expect_true(p == 3, "p in force at the acknowledge");
    expect_true(target == ratio(19, 0) && hold && spread && depth == 7 && !abort, "shadow fields loaded");
    xfer_spread = 1'b0;
    xfer_depth  = DEPTH_RESET;
    xfer_abort  = 1'b1;
    end_case();

    begin_case("fractional target then 24.0 without hold leaves p constant");
    apply_reset();
    transfer(ratio(20, 20'h4cccd), 1'b0);
    step(337);
    expect_true(dut.acc1 != 0 || dut.acc2 != 0, "residue left before the change");
    transfer(ratio(24, 0), 1'b0);
    run_stats(1000);
    expect_true(low_p == 8 && high_p == 8 && changes == 0, "p = 8 after the fractional target");
    end_case();

    begin_case("spread residue leaves p constant");
    apply_reset();
    transfer(ratio(24, 0), 1'b0);
    step(5);
    deviation = 20'd125829;
    run_stats(333);
    expect_true(low_p < 8 && changes > 10, "spread moves p");
    expect_true(dut.acc1 != 0 || dut.acc2 != 0 || dut.carry2_delay, "residue left by spread");
    deviation = '0;
    step();
    expect_true(dut.acc1 == 0 && dut.acc2 == 0 && !dut.carry2_delay, "cleared at zero deviation");
    run_stats(1000);
    expect_true(low_p == 8 && high_p == 8 && changes == 0, "p = 8 after spread");
    end_case();

    begin_case("spread residue then hold and release leaves p constant");
    apply_reset();
    transfer(ratio(22, 0), 1'b0);
    deviation = 20'd70000;
    step(211);
    transfer(ratio(22, 0), 1'b1);
    deviation = '0;
    transfer(ratio(22, 0), 1'b0);
    run_stats(1000);
    expect_true(low_p == 6 && high_p == 6 && changes == 0, "p = 6 after hold");
    end_case();

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #10ms;
    $display("FAIL watchdog");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
