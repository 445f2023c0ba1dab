`timescale 1ns/1ps
module tb_recovery;
  import kedss_pkg::*;

  `include "logic_harness.svh"

  // the plan's numbers, written out so that a changed package constant is caught
  localparam int BOOST_LIMIT    = 256;
  localparam int PRESET_LENGTH  = 8;
  localparam int NO_ACKNOWLEDGE = 64;

  int m0;
  int toggle_mid;
  int start_band;
  bit request_before;

  // the mid-cycle on which the next request toggles toward the divided clock
  task automatic wait_request(int limit);
    request_before = dut.xfer_req;
    toggle_mid = -1;
    repeat (limit) begin
      tick();
      if (dut.xfer_req != request_before) begin
        toggle_mid = mid;
        return;
      end
    end
  endtask

  // one BOOST period that ends in a step: the step on cycle 256, then 8 cycles of preset
  task automatic expect_step(int from_mid, int to_band, string what);
    while (mid < from_mid + BOOST_LIMIT - 1) begin
      expect_true(status_state() == BOOST && pump_en && !preset && band == to_band + (late_default ? -1 : 1),
                  $sformatf("%s: BOOST with the pump on before the step", what));
      tick();
    end
    tick();
    expect_true(mid == from_mid + BOOST_LIMIT && band == to_band,
                $sformatf("%s: band %0d on mid-cycle %0d", what, band, mid - from_mid));
    expect_true(status_state() == BOOST && preset && !pump_en && !boost, $sformatf("%s: preset again", what));
    repeat (PRESET_LENGTH - 1) begin
      tick();
      expect_true(preset && !pump_en && !boost && band == to_band, $sformatf("%s: preset for 8 cycles", what));
    end
    tick();
    expect_true(!preset && pump_en && status_state() == BOOST, $sformatf("%s: BOOST again", what));
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 10);

    begin_case("a band that cannot hold the target steps up twice toward late, then ERROR");
    run_to_boost(3);
    outside_default = 1'b1;
    late_default    = 1'b1;
    m0 = mid;
    expect_step(m0, 4, "first step");
    expect_step(m0 + BOOST_LIMIT + PRESET_LENGTH, 5, "second step");
    m0 = m0 + 2 * (BOOST_LIMIT + PRESET_LENGTH);
    while (status_state() == BOOST && mid < m0 + BOOST_LIMIT + 10) tick();
    expect_true(mid == m0 + BOOST_LIMIT && status_state() == ERROR,
                $sformatf("ERROR on cycle %0d of the third BOOST", mid - m0));
    expect_true(rdata[2] && band == 5 && rdata[7:4] == 5, "search error, last band kept");
    expect_true(preset && !pump_en && !boost && !lock, "loop open in ERROR");
    tick(20);
    expect_true(dut.u_mash.hold && status_state() == ERROR, "modulator held in ERROR");
    bus_write(ADDR_TARGET, ratio(23, 0));
    tick();
    expect_true(status_state() == SEARCH && band == 0 && !rdata[2], "a new target leaves ERROR");
    end_case();

    begin_case("an early phase error steps the band down");
    run_to_boost(5);
    outside_default = 1'b1;
    late_default    = 1'b0;
    m0 = mid;
    expect_step(m0, 4, "first step");
    expect_step(m0 + BOOST_LIMIT + PRESET_LENGTH, 3, "second step");
    wait_state(ERROR, BOOST_LIMIT + 2, "ERROR after two steps");
    expect_true(band == 3 && rdata[2], "ERROR at band 3");
    end_case();

    begin_case("a BOOST time-out at band 15 or band 0 goes to ERROR");
    run_to_boost(15);
    outside_default = 1'b1;
    late_default    = 1'b1;
    m0 = mid;
    while (status_state() == BOOST && mid < m0 + BOOST_LIMIT + 10) tick();
    expect_true(mid == m0 + BOOST_LIMIT && status_state() == ERROR && band == 15 && rdata[2],
                "ERROR at band 15 on cycle 256");
    run_to_boost(0);
    outside_default = 1'b1;
    late_default    = 1'b0;
    m0 = mid;
    while (status_state() == BOOST && mid < m0 + BOOST_LIMIT + 10) tick();
    expect_true(mid == m0 + BOOST_LIMIT && status_state() == ERROR && band == 0 && rdata[2],
                "ERROR at band 0 on cycle 256");
    end_case();

    // inside runs of 39 never lock, and at the time-out the last sample was inside (late low)
    begin_case("the step follows the last phase error outside the window");
    run_to_boost(6);
    late_default = 1'b1;
    for (int n = 0; n < 400; n++)
      outside_script.push_back(n % 40 == 0);
    m0 = mid;
    expect_step(m0, 7, "late side");
    end_case();

    begin_case("a loss of lock that does not relock goes through two steps again");
    run_to_boost(3);
    outside_default = 1'b1;
    late_default    = 1'b1;
    m0 = mid;
    expect_step(m0, 4, "step before lock");
    outside_default = 1'b0;
    wait_state(LOCK, LOCK_CYCLES + 2, "lock at band 4");
    tick(10);
    outside_default = 1'b1;
    wait_state(BOOST, LOSS_CYCLES + 2, "loss of lock");
    expect_true(loss_of_lock, "loss of lock flagged");
    m0 = mid;
    expect_step(m0, 5, "first step after the loss");
    expect_step(m0 + BOOST_LIMIT + PRESET_LENGTH, 6, "second step after the loss");
    wait_state(ERROR, BOOST_LIMIT + 2, "ERROR after two steps");
    expect_true(band == 6 && rdata[2], "ERROR at band 6");
    end_case();

    begin_case("lock on the last cycle before the time-out wins");
    run_to_boost(4);
    m0 = mid;
    repeat (BOOST_LIMIT - LOCK_CYCLES) outside_script.push_back(1'b1);
    repeat (LOCK_CYCLES) outside_script.push_back(1'b0);
    late_default = 1'b1;
    while (status_state() == BOOST && mid < m0 + BOOST_LIMIT + 10) tick();
    expect_true(mid == m0 + BOOST_LIMIT && status_state() == LOCK && band == 4, "LOCK on cycle 256");
    end_case();

    begin_case("no divided clock after a retarget: ERROR 64 cycles after the request");
    run_to_lock(2);
    tick(10);
    expect_true(dut.u_regs.xfer_idle, "transfer at the LOCK entry done");
    div_run = 1'b0;
    tick(4);
    bus_write(ADDR_TARGET, ratio(20, 0));
    wait_request(4);
    expect_true(toggle_mid >= 0, "request sent");
    while (status_state() != ERROR && mid < toggle_mid + 100) begin
      expect_true(status_state() == SEARCH && !tvc_start, "SEARCH without a frame");
      tick();
    end
    expect_true(mid == toggle_mid + NO_ACKNOWLEDGE,
                $sformatf("ERROR %0d cycles after the request", mid - toggle_mid));
    expect_true(rdata[2] && preset && !pump_en, "search error, loop open");
    tick(100);
    expect_true(status_state() == ERROR, "ERROR holds");
    div_run = 1'b1;
    tick(20);
    faster_bands = 16'hffff << 3;
    bus_write(ADDR_TARGET, ratio(21, 0));
    wait_state(BOOST, 80, "search once the divided clock is back");
    expect_true(band == 3 && !rdata[2] && dut.u_mash.target == 25'(ratio(21, 0)), "BOOST at band 3 for 21.0");
    end_case();

    begin_case("no divided clock from reset: ERROR instead of the first frame");
    div_run = 1'b0;
    rst_n = 1'b0;
    outside_script.delete();
    outside_default = 1'b0;
    faster_bands = '1;
    repeat (3) @(posedge ref_clk);
    #2 rst_n = 1'b1;
    wait_request(40);
    expect_true(toggle_mid == BIAS_CYCLES + 1, $sformatf("request on mid-cycle %0d", toggle_mid));
    while (status_state() != ERROR && mid < 200) begin
      expect_true(!tvc_start && band == 0, "no frame");
      tick();
    end
    expect_true(mid == toggle_mid + NO_ACKNOWLEDGE && rdata[2], "ERROR 64 cycles after the request");
    expect_true(p == 8 && !$isunknown(outputs), "divided domain held in reset, p = 8");
    div_run = 1'b1;
    end_case();

    begin_case("a spread write with no divided clock in LOCK goes to ERROR");
    run_to_lock(2);
    tick(10);
    div_run = 1'b0;
    tick(3);
    bus_write(ADDR_SPREAD, 32'h41);
    wait_request(4);
    expect_true(toggle_mid >= 0, "spread settings sent");
    while (status_state() == LOCK && mid < toggle_mid + 100) tick();
    expect_true(mid == toggle_mid + NO_ACKNOWLEDGE && status_state() == ERROR && rdata[2],
                "ERROR 64 cycles after the request");
    div_run = 1'b1;
    end_case();

    begin_case("a slow transfer within the time limit does not time out");
    tdiv = 200.0;
    apply_reset();
    faster_bands = 16'hffff << 2;
    wait_state(BOOST, 200, "BOOST with a 5 MHz divided clock");
    tdiv = 26.3;
    end_case();

    begin_case("no unknown output in any case");
    expect_true(unknown == 0, $sformatf("%0d samples with an unknown output", unknown));
    expect_true(misaligned == 0, $sformatf("%0d output changes off a falling edge", misaligned));
    end_case();

    finish_bench();
  end

  initial begin
    #5ms;
    $display("FAIL watchdog");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
