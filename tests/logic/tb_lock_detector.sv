`timescale 1ns/1ps
module tb_lock_detector;
  import kedss_pkg::*;

  // the package counts and raised ones
  function automatic int run_of(int k);
    return k == 0 ? LOCK_CYCLES : k == 1 ? 100 : k == 2 ? 256 : 1000;
  endfunction

  function automatic int loss_of(int k);
    return k == 0 ? LOSS_CYCLES : k == 1 ? 9 : k == 2 ? 4 : 31;
  endfunction

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       enable = 1'b0;
  logic       outside = 1'b1;
  logic [3:0] lock_hit, loss_hit;

  always #12.5 ref_clk = !ref_clk;

  // each counter sized from its own constant
  for (genvar k = 0; k < 4; k++) begin : g_detector
    kedss_lock_detector #(.INSIDE_RUN (run_of(k)), .OUTSIDE_RUN (loss_of(k))) u_detector (
      .ref_clk, .rst_n, .enable, .outside, .lock_hit (lock_hit[k]), .loss_hit (loss_hit[k])
    );
  end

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

  // drive one sample before a falling edge and look at the hits that it completes
  task automatic sample(bit value, output logic [3:0] locks, output logic [3:0] losses);
    @(posedge ref_clk);
    outside = value;
    #5;
    locks  = lock_hit;
    losses = loss_hit;
    @(negedge ref_clk);
    #1;
  endtask

  logic [3:0] locks, losses;
  int first_lock[4];
  int first_loss[4];

  initial begin
    #1 rst_n = 1'b0;
    #30 rst_n = 1'b1;
    enable = 1'b1;

    // a run one short of the count, broken, then the whole count
    for (int k = 0; k < 4; k++) begin
      begin_case($sformatf("lock after exactly %0d inside samples", run_of(k)));
      outside = 1'b1;
      sample(1'b1, locks, losses);
      for (int n = 1; n < run_of(k); n++) begin
        sample(1'b0, locks, losses);
        expect_true(!locks[k], $sformatf("no lock on sample %0d of the short run", n));
      end
      sample(1'b1, locks, losses);
      first_lock[k] = 0;
      for (int n = 1; n <= run_of(k) + 5; n++) begin
        sample(1'b0, locks, losses);
        if (locks[k] && first_lock[k] == 0)
          first_lock[k] = n;
      end
      expect_true(first_lock[k] == run_of(k), $sformatf("lock on inside sample %0d", first_lock[k]));
      end_case();
    end

    begin_case("loss after exactly the outside count, for each width");
    for (int k = 0; k < 4; k++) begin
      sample(1'b0, locks, losses);
      for (int n = 1; n < loss_of(k); n++)
        sample(1'b1, locks, losses);
      sample(1'b0, locks, losses);
      first_loss[k] = 0;
      for (int n = 1; n <= loss_of(k) + 3; n++) begin
        sample(1'b1, locks, losses);
        if (losses[k] && first_loss[k] == 0)
          first_loss[k] = n;
      end
      expect_true(first_loss[k] == loss_of(k), $sformatf("detector %0d: loss on outside sample %0d", k,
                                                        first_loss[k]));
    end
    end_case();

    begin_case("no hit while disabled");
    enable = 1'b0;
    for (int n = 0; n < 1100; n++) begin
      sample(1'b0, locks, losses);
      expect_true(locks == 0 && losses == 0, "hit while disabled");
    end
    enable = 1'b1;
    end_case();

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
