`timescale 1ns/1ps
module tb_logic;
  import kedss_pkg::*;

  `include "logic_harness.svh"

  int first_start;
  int m0;
  int late_done_seen;
  bit compare_seen;
  int boost_checked;
  int cycles_in_lock;
  int waited;
  int seen_values;
  int release_edges;
  real mean_p;
  logic [31:0] value;

  initial begin
    $timeformat(-9, 1, " ns", 10);

    // reset from power-up, with the clocks running
    begin_case("no unknown output during and after reset");
    #1 rst_n = 1'b0;
    #3;
    expect_true(!$isunknown(outputs) && !$isunknown(rdata), "known outputs in reset");
    expect_true(preset && !pump_en && tvc_reset && !tvc_start && !tvc_compare && !boost,
                "reset levels of preset, pump and tvc");
    expect_true(!bias_en && !vco_en && !lock && !loss_of_lock && band == 0 && p == 8,
                "reset levels of enables, flags, band and p");
    repeat (4) @(posedge ref_clk);
    #2 rst_n = 1'b1;
    reset_seen = 1'b1;
    release_edges = 0;
    while (!bias_en && release_edges < 10) begin
      @(negedge ref_clk);
      #1 release_edges++;
    end
    expect_true(release_edges == 3 && mid == 0, $sformatf("bias enabled on falling edge %0d after release",
                                                          release_edges));
    tick(60);
    expect_true(unknown == 0, "no unknown output after reset release");
    end_case();

    begin_case("BIAS lasts 16 cycles");
    apply_reset();
    tick();
    expect_true(mid == 0 && bias_en && vco_en && status_state() == BIAS, "bias enabled on mid-cycle 0");
    while (status_state() == BIAS && mid < 40) tick();
    expect_true(mid == 16 && status_state() == SEARCH, "SEARCH on mid-cycle 16");
    expect_true(preset && !pump_en, "preset held and pump off in SEARCH");
    end_case();

    begin_case("TARGET write during BIAS only updates the register");
    apply_reset();
    bus_write(ADDR_TARGET, ratio(20, 0));
    expect_true(mid == 1, "first write on mid-cycle 1");
    tick(8);
    bus_write(ADDR_TARGET, ratio(21, 0));
    bus_read(ADDR_TARGET, value);
    expect_true(value == ratio(21, 0), "TARGET reads the last write");
    while (status_state() == BIAS && mid < 40) begin
      expect_true(band == 0 && !tvc_start, "no search during BIAS");
      tick();
    end
    expect_true(mid == 16 && status_state() == SEARCH, "SEARCH still on mid-cycle 16");
    while (!tvc_start && mid < 60) tick();
    expect_true(p == 5, "search ratio is the last TARGET (p = 5)");
    end_case();

    begin_case("SEARCH frame timing of tvc reset, start and compare");
    apply_reset();
    faster_bands = '0;
    while (!tvc_start && mid < 80) begin
      expect_true(tvc_reset && !tvc_compare, "reset high before the first frame");
      tick();
    end
    first_start = mid;
    for (int frame = 0; frame < 3; frame++) begin
      for (int slot = 0; slot < 8; slot++) begin
        expect_true(mid == first_start + 8 * frame + slot, "frame alignment");
        expect_true(tvc_start == (slot != 7), $sformatf("start in slot %0d", slot));
        expect_true(tvc_reset == (slot == 7), $sformatf("reset in slot %0d", slot));
        expect_true(tvc_compare == (slot == 5), $sformatf("compare in slot %0d", slot));
        expect_true(band == frame + (slot >= 6 ? 1 : 0), $sformatf("band step in slot %0d", slot));
        tick();
      end
    end
    expect_true(misaligned == 0, "outputs move on falling edges only");
    end_case();

    begin_case("band steps up until faster and done, then BOOST");
    apply_reset();
    faster_bands = 16'hffff << 5;
    while (!tvc_start && mid < 80) tick();
    first_start = mid;
    while (status_state() == SEARCH && mid < first_start + 200) begin
      expect_true(band == (mid - first_start + 2) / 8, "band follows the frames");
      tick();
    end
    expect_true(status_state() == BOOST && band == 5, "BOOST at band 5");
    expect_true(mid == first_start + 5 * 8 + 6, "BOOST on mid-cycle 6 of the sixth frame");
    expect_true(!preset && pump_en && !tvc_start && tvc_reset && !tvc_compare,
                "loop closed and tvc idle in BOOST");
    expect_true(dut.u_mash.hold, "modulator holds until the transfer");
    tick(20);
    expect_true(!dut.u_mash.hold, "modulator released in BOOST");
    end_case();

    begin_case("faster without done does not fire");
    apply_reset();
    faster_bands = '1;
    done_bands   = 16'hffff << 7;
    wait_state(BOOST, 16 + 40 + 8 * 8, "reach BOOST");
    expect_true(band == 7, "fires at the first band with done");
    end_case();

    begin_case("done rising after the comparator's edge does not fire");
    apply_reset();
    faster_bands    = '1;
    late_done_bands = 16'h0007;
    late_done_seen  = 0;
    compare_seen    = 1'b0;
    while (!tvc_start && mid < 80) tick();
    first_start = mid;
    while (status_state() == SEARCH && mid < first_start + 200) begin
      if (tvc_compare && late_done_bands[band])
        expect_true(!done, "done low at the edge that raises compare");
      if (compare_seen && done)
        late_done_seen++;
      compare_seen = tvc_compare && late_done_bands[band];
      tick();
    end
    expect_true(late_done_seen == 3, "done high on mid-cycle 6 in each of the first three frames");
    expect_true(status_state() == BOOST && band == 3, "fires at band 3, the first whose window closed in time");
    expect_true(mid == first_start + 3 * 8 + 6, "BOOST on mid-cycle 6 of the fourth frame");
    end_case();

    begin_case("band 15 not firing goes to ERROR");
    apply_reset();
    faster_bands = '0;
    while (!tvc_start && mid < 80) tick();
    first_start = mid;
    wait_state(ERROR, 16 * 8 + 2, "reach ERROR");
    expect_true(mid == first_start + 15 * 8 + 6, "ERROR on mid-cycle 6 of frame 16");
    expect_true(band == 15 && rdata[2] && rdata[7:4] == 15 && rdata[10:8] == ERROR,
                "STATUS band 15, search error, state ERROR");
    expect_true(preset && !pump_en && tvc_reset && !tvc_start, "loop open in ERROR");
    tick(40);
    expect_true(status_state() == ERROR && band == 15, "ERROR holds");
    faster_bands = 16'hffff << 2;
    bus_write(ADDR_TARGET, ratio(24, 0));
    tick(2);
    expect_true(status_state() == SEARCH && band == 0 && !rdata[2], "a new target leaves ERROR");
    wait_state(BOOST, 120, "search again after ERROR");
    end_case();

    begin_case("boost high exactly in cycles after an outside cycle");
    apply_reset();
    faster_bands = 16'hffff << 3;
    outside_percent = 50;
    boost_checked = 0;
    cycles_in_lock = 0;
    for (int n = 0; n < 900; n++) begin
      // early enough that LOCK_CYCLES inside cycles come before the BOOST time limit
      if (n == 100)
        outside_percent = 0;
      if (n == 320)
        outside_percent = 3;
      tick();
      expect_true(boost == (status_state() == BOOST && outside_at_mid && pump_en_at_mid),
                  "boost follows outside in BOOST only, from the cycle after the pump is enabled");
      if (status_state() == BOOST)
        boost_checked++;
      if (status_state() == LOCK && outside_at_mid)
        cycles_in_lock++;
    end
    expect_true(boost_checked > 100, $sformatf("%0d BOOST cycles checked", boost_checked));
    expect_true(cycles_in_lock > 5, $sformatf("%0d outside cycles in LOCK", cycles_in_lock));
    end_case();

    begin_case("no boost on the edge that enables the pump");
    apply_reset();
    faster_bands = 16'hffff << 2;
    outside_default = 1'b1;
    waited = 0;
    while (!pump_en && waited < 16 + 40 + 8 * 3) begin
      tick();
      waited++;
    end
    expect_true(pump_en && !boost, "pump enabled with boost low, outside high");
    tick();
    expect_true(pump_en && boost, "boost on the next edge");
    end_case();

    // the count was 16 once, and a 5-bit compare against 5'(64) reads 0, so lock never rose; two runs of
    // LOCK_CYCLES do not fit in one BOOST before its band recovery, so the short run has a case of its own
    begin_case($sformatf("%0d inside cycles in a row do not give LOCK", LOCK_CYCLES - 1));
    run_to_boost(2);
    outside_default = 1'b1;
    tick(3);
    m0 = mid;
    // samples from mid-cycle m0 + 1 on
    repeat (10) outside_script.push_back(1'b0);
    outside_script.push_back(1'b1);
    repeat (LOCK_CYCLES - 1) outside_script.push_back(1'b0);
    outside_script.push_back(1'b1);
    while (mid < m0 + 10 + 1 + (LOCK_CYCLES - 1) + 1) begin
      expect_true(status_state() == BOOST && !lock, "BOOST through the short run");
      tick();
    end
    expect_true(status_state() == BOOST && !lock, "still BOOST after the short run");
    end_case();

    begin_case($sformatf("%0d inside cycles in a row give LOCK", LOCK_CYCLES));
    run_to_boost(2);
    outside_default = 1'b1;
    tick(3);
    m0 = mid;
    repeat (10) outside_script.push_back(1'b0);
    outside_script.push_back(1'b1);
    repeat (LOCK_CYCLES) outside_script.push_back(1'b0);
    outside_default = 1'b0;
    while (!lock && mid < m0 + 3 * LOCK_CYCLES) begin
      expect_true(status_state() == BOOST, "BOOST before the whole run");
      tick();
    end
    expect_true(mid == m0 + 10 + 1 + LOCK_CYCLES,
                $sformatf("LOCK on the %0dth inside cycle", LOCK_CYCLES));
    expect_true(lock && rdata[0] && status_state() == LOCK && pump_en && !preset,
                "lock flag, STATUS lock, pump on");
    end_case();

    begin_case("4 outside cycles in LOCK give loss of lock");
    run_to_lock(2);
    tick(2);
    m0 = mid;
    repeat (3) outside_script.push_back(1'b1);
    outside_script.push_back(1'b0);
    repeat (3) outside_script.push_back(1'b1);
    repeat (2) outside_script.push_back(1'b0);
    repeat (4) outside_script.push_back(1'b1);
    while (lock && mid < m0 + 40) begin
      expect_true(!loss_of_lock, "no loss flag before the run of 4");
      tick();
    end
    expect_true(mid == m0 + 3 + 1 + 3 + 2 + 4, "BOOST on the 4th outside cycle");
    expect_true(status_state() == BOOST && boost && loss_of_lock && rdata[1] && !rdata[0],
                "BOOST, boost, sticky loss of lock");
    tick(20);
    expect_true(loss_of_lock, "loss of lock stays");
    bus_write(ADDR_STATUS, 32'h2);
    expect_true(!loss_of_lock && !rdata[1], "writing 1 clears loss of lock");
    wait_state(LOCK, LOCK_CYCLES + 10, "relock");
    end_case();

    begin_case("integer MASH gives constant p = 8 for 24.0");
    apply_reset();
    faster_bands = 16'hffff << 1;
    while (status_state() != LOCK && mid < 300) begin
      expect_true(p == 8, "p = 8 in BIAS, SEARCH and BOOST");
      tick();
    end
    expect_true(!dut.u_mash.hold, "modulator running");
    repeat (300) begin
      @(posedge div_clk);
      #1 expect_true(p == 8, "p = 8 in LOCK");
    end
    end_case();

    begin_case("fractional target and then 24.0 leave p constant");
    run_to_lock(1);
    bus_write(ADDR_TARGET, ratio(20, 20'h4cccd));
    faster_bands = 16'hffff << 1;
    wait_state(SEARCH, 3, "retarget to 20.3");
    while (status_state() == SEARCH && mid < 400) begin
      if (tvc_start)
        expect_true(p == 4, "search holds round(20.3), p = 4");
      tick();
    end
    wait_state(LOCK, LOCK_CYCLES + 10, "lock at 20.3");
    tick(10);
    mean_p = 0;
    seen_values = 0;
    repeat (1000) begin
      @(posedge div_clk);
      #1;
      mean_p += p;
      expect_true(p >= 3 && p <= 6, "fractional p inside NINT - 1 to NINT + 2");
      if (p != 4) seen_values++;
    end
    mean_p /= 1000;
    expect_true(mean_p > 4.29 && mean_p < 4.31, $sformatf("mean p %0.4f near 4.3", mean_p));
    expect_true(seen_values > 0, "modulator dithers");
    bus_write(ADDR_TARGET, ratio(24, 0));
    wait_state(SEARCH, 3, "retarget to 24.0");
    while (!tvc_start && mid < 2000) tick();
    wait_state(LOCK, 300, "lock at 24.0");
    repeat (500) begin
      @(posedge div_clk);
      #1 expect_true(p == 8, "p = 8 after the fractional target");
    end
    end_case();

    begin_case("registers read back through rdata");
    run_to_lock(3);
    bus_read(ADDR_TARGET, value);
    expect_true(value == ratio(24, 0), $sformatf("TARGET reads %h after reset", value));
    bus_read(ADDR_SPREAD, value);
    expect_true(value == {24'd0, DEPTH_RESET, 4'd0}, $sformatf("SPREAD reads %h after reset", value));
    bus_write(ADDR_SPREAD, 32'h60);
    bus_read(ADDR_SPREAD, value);
    expect_true(value == 32'h60, $sformatf("SPREAD reads %h after writing depth 6", value));
    bus_read(ADDR_STATUS, value);
    expect_true(value == {21'd0, LOCK, 4'd3, 4'b0001}, $sformatf("STATUS reads %h in LOCK at band 3", value));
    bus_read(2'd3, value);
    expect_true(value == 0, "address 3 reads 0");
    bus_write(ADDR_TARGET, ratio(19, 20'h12345));
    bus_read(ADDR_TARGET, value);
    expect_true(value == ratio(19, 20'h12345), $sformatf("TARGET reads %h after writing 19.07", value));
    tick();
    bus_read(ADDR_STATUS, value);
    expect_true(value[10:8] == SEARCH && value[7:4] == 0 && value[0] == 0, "STATUS reads SEARCH at band 0");
    end_case();

    begin_case("refused writes are dropped and flagged");
    run_to_lock(1);
    bus_write(ADDR_TARGET, ratio(17, 20'hfffff));
    expect_true(rdata[3], "17.999 refused");
    bus_write(ADDR_TARGET, ratio(24, 1));
    bus_write(ADDR_TARGET, ratio(25, 0));
    bus_write(ADDR_TARGET, 32'd0);
    for (int bit_index = 25; bit_index < 32; bit_index++)
      bus_write(ADDR_TARGET, ratio(20, 0) | (32'd1 << bit_index));
    bus_write(ADDR_SPREAD, 32'h91);
    bus_write(ADDR_SPREAD, 32'hf1);
    tick(3);
    bus_read(ADDR_TARGET, value);
    expect_true(value == ratio(24, 0), $sformatf("TARGET unchanged, reads %h", value));
    bus_read(ADDR_SPREAD, value);
    expect_true(value == 32'h40, $sformatf("SPREAD unchanged, reads %h", value));
    expect_true(status_state() == LOCK && rdata[3], "no retarget, refused bit set");
    bus_write(ADDR_STATUS, 32'h8);
    expect_true(!rdata[3], "writing 1 clears the refused bit");
    bus_write(ADDR_TARGET, 32'h8000_0000 | ratio(20, 0));
    expect_true(rdata[3] && status_state() == LOCK, "bit 31 alone refused");
    bus_write(ADDR_SPREAD, 32'h80);
    bus_read(ADDR_SPREAD, value);
    expect_true(value == 32'h80, "depth 8 accepted");
    bus_write(ADDR_TARGET, ratio(18, 0));
    tick();
    expect_true(status_state() == SEARCH, "18.0 accepted");
    expect_true(rdata[3], "refused bit sticky");
    bus_write(ADDR_STATUS, 32'h8);
    expect_true(!rdata[3], "writing 1 clears the refused bit");
    end_case();

    begin_case("retarget waits for the handshake and the new ratio");
    run_to_lock(2);
    bus_write(ADDR_TARGET, ratio(18, 0));
    tick();
    expect_true(status_state() == SEARCH && band == 0 && preset && !pump_en, "SEARCH at band 0");
    m0 = mid;
    while (!tvc_start && mid < m0 + 40) tick();
    expect_true(tvc_start, "frame starts");
    expect_true(mid - m0 >= 8, "preset runs 8 cycles at least");
    expect_true(p == 2 && dut.u_mash.target == 25'(ratio(18, 0)), "modulator holds 18 at the first frame");
    expect_true($realtime - 1 - p_changed >= tdiv, "p settled a divided period before the frame");
    end_case();

    begin_case("preset runs 8 cycles when the transfer is quick");
    tdiv = 5.0;
    run_to_lock(2);
    bus_write(ADDR_TARGET, ratio(21, 0));
    m0 = mid;
    tick();
    expect_true(preset && status_state() == SEARCH, "preset on the cycle after the write");
    while (!tvc_start && mid < m0 + 40) begin
      if (mid > m0 + 1)
        expect_true(dut.u_regs.xfer_idle || mid < m0 + 6, "transfer done within 5 cycles");
      tick();
    end
    expect_true(mid == m0 + 9, $sformatf("first frame %0d cycles after the preset", mid - m0 - 1));
    tdiv = 26.3;
    end_case();

    begin_case("writes during a transfer are queued, the last one winning");
    run_to_lock(2);
    bus_write(ADDR_TARGET, ratio(20, 0));
    bus_write(ADDR_TARGET, ratio(22, 0));
    tick(2);
    bus_write(ADDR_TARGET, ratio(19, 0));
    m0 = mid;
    while (!tvc_start && mid < m0 + 60) begin
      expect_true(status_state() == SEARCH, "SEARCH during the transfer");
      tick();
    end
    expect_true(dut.u_mash.target == 25'(ratio(19, 0)) && p == 3, "modulator holds 19 at the first frame");
    end_case();

    begin_case("writes 1 to 8 cycles apart with an 18.7 MHz divided clock");
    tdiv = 53.5;
    for (int gap = 1; gap <= 8; gap++) begin
      run_to_lock(2);
      bus_write(ADDR_TARGET, ratio(18, 0));
      tick(gap - 1);
      bus_write(ADDR_TARGET, ratio(23, 20'h1));
      m0 = mid;
      while (!tvc_start && mid < m0 + 80) tick();
      expect_true(tvc_start && dut.u_mash.target == 25'(ratio(23, 20'h1)) && p == 7,
                  $sformatf("gap %0d: first frame at 23.000001, p = %0d", gap, p));
    end
    tdiv = 26.3;
    end_case();

    begin_case("cold start with TARGET written in cycles 1 and 31");
    apply_reset();
    faster_bands = 16'hffff << 4;
    tick();
    bus_write(ADDR_TARGET, ratio(23, 0));
    expect_true(mid == 1, "write on mid-cycle 1");
    while (status_state() == BIAS && mid < 40) tick();
    expect_true(mid == 16, "BIAS runs its 16 cycles");
    while (mid < 30) tick();
    bus_write(ADDR_TARGET, ratio(22, 0));
    expect_true(mid == 31, "second write on mid-cycle 31");
    tick();
    expect_true(status_state() == SEARCH && band == 0 && preset, "search restarts at band 0");
    m0 = mid;
    while (!tvc_start && mid < 80) tick();
    expect_true(mid - m0 >= 7 && p == 6, "first frame after the preset at the written ratio");
    wait_state(BOOST, 60, "search from band 0");
    expect_true(band == 4, "fires at band 4");
    end_case();

    begin_case("no unknown output in any case");
    expect_true(unknown == 0, $sformatf("%0d samples with an unknown output", unknown));
    expect_true(misaligned == 0, $sformatf("%0d output changes off a falling edge", misaligned));
    end_case();

    finish_bench();
  end

  // watchdog
  initial begin
    #5ms;
    $display("FAIL watchdog");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
