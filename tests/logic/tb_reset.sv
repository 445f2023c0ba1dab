`timescale 1ns/1ps
module tb_reset;
  import kedss_pkg::*;

  `include "logic_harness.svh"

  // Every output is sampled each nanosecond and on each change, from 0.1 ns after the first
  // assertion of reset on, once the power-up X has been cleared through the delta cycles of the
  // asynchronous reset. A sample with any bit X or Z counts once.
  int  unknown_outputs = 0;
  bit  armed = 1'b0;
  wire [63:0] watched = {outputs, rdata};

  always #1 if (armed && $isunknown(watched)) unknown_outputs++;
  always @(watched) if (armed && $isunknown(watched)) unknown_outputs++;

  task automatic assert_reset();
    rst_n = 1'b0;
    #0.1;
    armed = 1'b1;
  endtask

  function automatic bit reset_levels();
    return preset && !pump_en && !boost && tvc_reset && !tvc_start && !tvc_compare && !bias_en &&
           !vco_en && !lock && !loss_of_lock && band == 0 && p == 8 && dut.u_triangle.deviation == 0 &&
           rdata == {21'd0, BIAS, 4'd0, 4'd0};
  endfunction

  // release at a time not tied to either clock, then run to LOCK at band 3
  task automatic release_and_lock(real after, string what);
    #(after) rst_n = 1'b1;
    outside_script.delete();
    outside_default = 1'b0;
    faster_bands = 16'hffff << 3;
    wait (dut.ref_rst_n === 1'b1);
    tick();
    wait_state(LOCK, 400, $sformatf("%s: lock after the release", what));
  endtask

  integer draw = 11;
  real    when;

  initial begin
    $timeformat(-9, 1, " ns", 10);
    rst_n = 1'b1;

    begin_case("reset from power-up gives the reset levels at once");
    #7.3;
    assert_reset();
    expect_true(!$isunknown(watched) && reset_levels(), "reset levels 0.1 ns after the assertion");
    #100;
    expect_true(reset_levels(), "reset levels held");
    release_and_lock(3.7, "power-up");
    end_case();

    begin_case("reset in the middle of a retarget");
    bus_write(ADDR_TARGET, ratio(20, 20'h4cccd));
    tick(3);
    expect_true(!dut.u_regs.xfer_idle, "transfer open");
    #4.1;
    assert_reset();
    expect_true(reset_levels(), "reset levels during the transfer");
    release_and_lock(31.9, "retarget");
    expect_true(dut.u_mash.target == {5'd24, 20'd0} && p == 8, "back at the reset target 24.0");
    end_case();

    begin_case("reset in the middle of a spread");
    bus_write(ADDR_SPREAD, 32'h41);
    wait_state(SPREAD, 20, "SPREAD");
    while (dut.u_triangle.count != SPREAD_CYCLES) @(posedge div_clk);
    #3.3;
    expect_true(dut.u_triangle.deviation != 0, "deviation at its peak");
    assert_reset();
    expect_true(reset_levels(), "zero deviation and reset levels at once");
    release_and_lock(12.2, "spread");
    tick(40);
    expect_true(status_state() == LOCK && dut.u_triangle.deviation == 0, "spread off after reset");
    end_case();

    begin_case("a 1 ns reset pulse resets both domains");
    bus_write(ADDR_TARGET, ratio(21, 0));
    tick(30);
    #5.5;
    assert_reset();
    #0.9;
    expect_true(reset_levels(), "reset levels");
    release_and_lock(0.0, "pulse");
    end_case();

    begin_case("reset released with the divided clock stopped");
    div_run = 1'b0;
    #13;
    assert_reset();
    #60;
    expect_true(reset_levels(), "reset levels");
    rst_n = 1'b1;
    tick(30);
    expect_true(!$isunknown(watched) && p == 8 && dut.div_rst_n === 1'b0, "divided domain still in reset");
    div_run = 1'b1;
    tick(5);
    expect_true(dut.div_rst_n === 1'b1, "divided domain released on its own clock");
    release_and_lock(0.0, "stopped clock");
    end_case();

    begin_case("twenty resets at random times");
    for (int n = 0; n < 20; n++) begin
      when = 1.0 + ($unsigned($random(draw)) % 4000) / 10.0;
      if (n % 3 == 0)
        bus_write(ADDR_TARGET, ratio(18 + n % 6, n * 4099));
      if (n % 3 == 1)
        bus_write(ADDR_SPREAD, 32'h31);
      #(when);
      assert_reset();
      expect_true(reset_levels(), $sformatf("reset levels, reset %0d", n));
      release_and_lock(($unsigned($random(draw)) % 500) / 10.0, $sformatf("reset %0d", n));
    end
    end_case();

    begin_case("no unknown output at any sample after the first reset");
    expect_true(unknown_outputs == 0, $sformatf("%0d samples with an unknown output", unknown_outputs));
    end_case();

    $display("unknown_outputs = %0d", unknown_outputs);
    finish_bench();
  end

  initial begin
    #5ms;
    $display("FAIL watchdog");
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
