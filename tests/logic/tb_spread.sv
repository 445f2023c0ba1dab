`timescale 1ns/1ps
module tb_spread;
  import kedss_pkg::*;

  `include "logic_harness.svh"

  localparam int PERIOD = 2 * SPREAD_CYCLES;

  wire [19:0] deviation = dut.u_triangle.deviation;

  // the divider never sees a ratio outside 16 to 26
  int ratio_errors = 0;
  always @(posedge div_clk)
    if (reset_seen && p > 10)
      ratio_errors++;

  // spread is off whenever the loop is searching or unlocked, once the abort has crossed
  int unlocked_run = 0;
  int locked_run = 0;
  int spread_leaks = 0;
  always @(negedge ref_clk) begin
    #2;
    if (status_state() == LOCK || status_state() == SPREAD)
      unlocked_run = 0;
    else
      unlocked_run++;
    if (unlocked_run > 12 && deviation != 0)
      spread_leaks++;
    locked_run = (status_state() == LOCK && deviation != 0) ? locked_run + 1 : 0;
    if (locked_run > 4)
      spread_leaks++;
  end

  int samples[$];
  int edge_count = 0;
  always @(posedge div_clk) edge_count++;

  task automatic run_to_spread(int fire_band, logic [31:0] word, logic [3:0] code);
    run_to_lock(fire_band);
    if (word != ratio(24, 0)) begin
      bus_write(ADDR_TARGET, word);
      tick();
      wait_state(LOCK, 300, "lock at the new target");
    end
    bus_write(ADDR_SPREAD, {24'd0, code, 4'b0001});
    wait_state(SPREAD, 20, "SPREAD after the enable");
  endtask

  // deviation after each divided edge, from the edge that starts a period
  task automatic record(int count);
    while (!(dut.u_triangle.count == 1 && dut.u_triangle.active)) begin
      @(posedge div_clk);
      #1;
    end
    samples.delete();
    samples.push_back(deviation);
    repeat (count - 1) begin
      @(posedge div_clk);
      #1 samples.push_back(deviation);
    end
  endtask

  task automatic wait_count(int value);
    while (dut.u_triangle.count != value) begin
      @(posedge div_clk);
      #1;
    end
  endtask

  // edges from the modulator's load of the shadow register to zero deviation
  int load_edge;
  task automatic edges_to_zero(output int edges);
    logic seen;
    seen = dut.u_mash.req_seen;
    while (dut.u_mash.req_seen == seen) begin
      @(posedge div_clk);
      #1;
    end
    load_edge = edge_count;
    while (deviation != 0 && edge_count < load_edge + 10) begin
      @(posedge div_clk);
      #1;
    end
    edges = edge_count - load_edge;
  endtask

  function automatic real depth_pct(int peak, logic [31:0] word);
    return 100.0 * real'(peak) / real'(word[24:0]);
  endfunction

  int  rises, falls, peak, edges, largest_move;
  real mean_ratio, expected_ratio, depth;
  logic [24:0] words[4] = '{{5'd24, 20'd0}, {5'd18, 20'd0}, {5'd20, 20'h4cccd}, {5'd23, 20'hfffff}};

  initial begin
    $timeformat(-9, 1, " ns", 10);

    begin_case("triangle of 640 divided cycles down and 640 up at depth 4");
    run_to_spread(1, ratio(24, 0), 4'd4);
    record(PERIOD + 2);
    rises = 0;
    falls = 0;
    for (int k = 1; k < PERIOD; k++) begin
      if (samples[k] > samples[k - 1]) rises++;
      if (samples[k] < samples[k - 1]) falls++;
    end
    peak = samples[SPREAD_CYCLES - 1];
    expect_true(rises == SPREAD_CYCLES - 1 && falls == SPREAD_CYCLES - 1,
                $sformatf("%0d rising and %0d falling steps", rises, falls));
    expect_true(samples[SPREAD_CYCLES] == peak && samples[PERIOD - 1] == samples[0] &&
                samples[PERIOD] == samples[0] && samples[0] > 0,
                "one step at each end, the peak held one cycle, the next period starts again");
    depth = depth_pct(peak, ratio(24, 0));
    expect_true(depth > 0.4995 && depth <= 0.5, $sformatf("depth %0.5f %% at 24.0", depth));
    foreach (samples[k])
      expect_true(samples[k] != 0, "deviation never zero while spreading");
    end_case();

    begin_case("spread lowers the mean ratio by the mean deviation");
    record(1);
    mean_ratio = 0;
    expected_ratio = 0;
    repeat (PERIOD) begin
      expected_ratio += 24.0 - real'(deviation) / 1048576.0;
      @(posedge div_clk);
      #1 mean_ratio += 16 + p;
    end
    mean_ratio /= PERIOD;
    expected_ratio /= PERIOD;
    expect_true(mean_ratio < 24.0 - 0.0005 && mean_ratio - expected_ratio < 0.002 &&
                expected_ratio - mean_ratio < 0.002,
                $sformatf("mean ratio %0.5f against %0.5f", mean_ratio, expected_ratio));
    end_case();

    begin_case("depth at code 4 scales with the target word");
    foreach (words[n]) begin
      run_to_spread(1, {7'd0, words[n]}, 4'd4);
      record(SPREAD_CYCLES);
      depth = depth_pct(samples[SPREAD_CYCLES - 1], {7'd0, words[n]});
      $display("  %h: depth %0.5f %%", words[n], depth);
      expect_true(depth > 0.4995 && depth <= 0.5, $sformatf("%h: depth %0.5f %%", words[n], depth));
    end
    end_case();

    begin_case("depth 8 at 18.0 keeps the ratio at 16 or more");
    run_to_spread(1, ratio(18, 0), 4'd8);
    record(SPREAD_CYCLES);
    depth = depth_pct(samples[SPREAD_CYCLES - 1], ratio(18, 0));
    expect_true(depth > 0.9990 && depth <= 1.0, $sformatf("depth %0.5f %%", depth));
    expect_true(ratio_errors == 0, "ratio within 16 to 26");
    end_case();

    begin_case("spread enabled before lock starts only after LOCK");
    run_to_boost(2);
    outside_default = 1'b1;
    bus_write(ADDR_SPREAD, 32'h41);
    tick(100);
    expect_true(status_state() == BOOST && deviation == 0 && !dut.u_triangle.active,
                "no deviation in BOOST");
    outside_default = 1'b0;
    wait_state(LOCK, LOCK_CYCLES + 2, "LOCK");
    wait_state(SPREAD, 20, "SPREAD follows");
    end_case();

    begin_case("disabling spread is graceful and SPREAD ends at zero deviation");
    run_to_spread(2, ratio(24, 0), 4'd4);
    wait_count(SPREAD_CYCLES + 40);
    bus_write(ADDR_SPREAD, 32'h40);
    largest_move = 0;
    peak = deviation;
    while (status_state() == SPREAD && mid < 3000) begin
      @(posedge div_clk);
      #1;
      if (peak - int'(deviation) > largest_move) largest_move = peak - int'(deviation);
      expect_true(int'(deviation) <= peak, "deviation only falls");
      peak = deviation;
      expect_true(status_state() != LOCK || deviation == 0, "LOCK only at zero deviation");
    end
    expect_true(status_state() == LOCK && deviation == 0 && !dut.u_triangle.active, "LOCK at zero deviation");
    expect_true(largest_move <= 1 + dut.u_triangle.step / (1 << 20),
                $sformatf("largest fall %0d, one step", largest_move));
    repeat (500) begin
      @(posedge div_clk);
      #1 expect_true(p == 8 && deviation == 0, "p = 8 after spread");
    end
    end_case();

    begin_case("a new depth takes effect at the turn next to zero deviation");
    run_to_spread(2, ratio(24, 0), 4'd2);
    wait_count(300);
    bus_write(ADDR_SPREAD, 32'h61);
    tick(12);
    record(SPREAD_CYCLES);
    depth = depth_pct(samples[SPREAD_CYCLES - 1], ratio(24, 0));
    expect_true(depth > 0.7492 && depth <= 0.75, $sformatf("depth %0.5f %% after the change", depth));
    wait_count(300);
    bus_write(ADDR_SPREAD, 32'h21);
    wait_count(PERIOD - 1);
    @(posedge div_clk);
    #1;
    peak = deviation;
    expect_true(dut.u_triangle.count == 0 && peak == dut.u_triangle.step >> 20, "period ends on one old step");
    @(posedge div_clk);
    #1;
    expect_true(dut.u_triangle.count == 1 && deviation == dut.u_triangle.step >> 20 && deviation < peak,
                "next period starts on one new step");
    record(SPREAD_CYCLES);
    depth = depth_pct(samples[SPREAD_CYCLES - 1], ratio(24, 0));
    expect_true(depth > 0.2497 && depth <= 0.25, $sformatf("depth %0.5f %% after the second change", depth));
    end_case();

    begin_case("a retarget at the bottom aborts the triangle at once");
    run_to_spread(2, ratio(24, 0), 4'd4);
    wait_count(SPREAD_CYCLES);
    bus_write(ADDR_TARGET, ratio(21, 0));
    edges_to_zero(edges);
    expect_true(edges <= 2, $sformatf("deviation zero %0d divided edges after the load", edges));
    expect_true(dut.u_mash.hold && status_state() == SEARCH, "modulator held, SEARCH");
    end_case();

    begin_case("a loss of lock at the bottom aborts the triangle at once");
    run_to_spread(2, ratio(24, 0), 4'd4);
    wait_count(SPREAD_CYCLES);
    outside_default = 1'b1;
    edges_to_zero(edges);
    expect_true(edges <= 2, $sformatf("deviation zero %0d divided edges after the load", edges));
    expect_true(status_state() == BOOST && loss_of_lock && !dut.u_mash.hold, "BOOST, modulator running");
    outside_default = 1'b0;
    wait_state(LOCK, LOCK_CYCLES + 2, "relock");
    wait_state(SPREAD, 20, "spread resumes after relock");
    end_case();

    begin_case("a write to SPREAD in SEARCH changes nothing until LOCK");
    run_to_spread(2, ratio(24, 0), 4'd4);
    bus_write(ADDR_TARGET, ratio(22, 0));
    bus_write(ADDR_SPREAD, 32'h81);
    tick(40);
    expect_true(deviation == 0 && status_state() != SPREAD, "no spread while searching");
    wait_state(SPREAD, 300, "SPREAD after the new lock");
    record(SPREAD_CYCLES);
    depth = depth_pct(samples[SPREAD_CYCLES - 1], ratio(22, 0));
    expect_true(depth > 0.999 && depth <= 1.0, $sformatf("depth %0.5f %% at 22.0", depth));
    end_case();

    begin_case("spread off whenever searching or unlocked, ratio within 16 to 26");
    expect_true(spread_leaks == 0, $sformatf("%0d cycles with deviation outside LOCK and SPREAD", spread_leaks));
    expect_true(ratio_errors == 0, $sformatf("%0d divided cycles with p above 10", ratio_errors));
    expect_true(unknown == 0, $sformatf("%0d samples with an unknown output", unknown));
    end_case();

    finish_bench();
  end

  initial begin
    #20ms;
    $display("FAIL watchdog");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
