`timescale 1ns/1ps
module tb_cosim_wrappers;
  import kedss_pkg::*;

  logic ref_clk = 1'b0;
  logic div_clk = 1'b0;
  logic outside = 1'b0;

  initial begin
    #5;
    forever #12.5 ref_clk = !ref_clk;
  end
  always #13.1 div_clk = !div_clk;

  // start band from +band, also read by the wrappers
  int band_arg;
  initial if (!$value$plusargs("band=%d", band_arg)) band_arg = 0;

  logic [5:0]  analog_in;
  logic [17:0] search_out, loop_out, cold_out, fractional_out;

  assign analog_in = {ref_clk, div_clk, outside, 1'b0, 1'b0, 1'b0};

  kedss_cosim_search u_search (.analog_in, .logic_out (search_out));
  kedss_cosim_loop   u_loop   (.analog_in, .logic_out (loop_out));
  kedss_cosim_cold   u_cold   (.analog_in, .logic_out (cold_out));
  kedss_cosim_fractional u_fractional (.analog_in, .logic_out (fractional_out));

  // output vector fields
  function automatic logic [3:0] band_of(logic [17:0] v); return v[17:14]; endfunction
  function automatic logic [3:0] p_of(logic [17:0] v);    return v[13:10]; endfunction
  function automatic logic preset_of(logic [17:0] v);     return v[9];     endfunction
  function automatic logic pump_of(logic [17:0] v);       return v[8];     endfunction
  function automatic logic boost_of(logic [17:0] v);      return v[7];     endfunction
  function automatic logic start_of(logic [17:0] v);      return v[6];     endfunction
  function automatic logic reset_of(logic [17:0] v);      return v[5];     endfunction
  function automatic logic compare_of(logic [17:0] v);    return v[4];     endfunction
  function automatic logic enables_of(logic [17:0] v);    return v[3] && v[2]; endfunction

  string case_name;
  int    errors;
  int    passed = 0;
  int    failed = 0;
  int    mid = -1;

  always @(negedge ref_clk) mid = mid + 1;

  // mid-cycles of the cold wrapper's write and of its SEARCH entry, counted from the first
  // falling edge after its reference domain leaves reset
  int cold_mid = -1;
  int cold_write_mid = -1;
  int cold_search_mid = -1;

  always @(negedge ref_clk) begin
    if (u_cold.u_logic.ref_rst_n === 1'b1)
      cold_mid = cold_mid + 1;
    #0.1;
    if (u_cold.write && u_cold.addr == ADDR_TARGET)
      cold_write_mid = cold_mid;
    if (cold_search_mid < 0 && u_cold.u_logic.u_sequencer.state == SEARCH)
      cold_search_mid = cold_mid;
  end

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
      $display("  %s: %s at mid-cycle %0d, t = %0.1f ns", case_name, what, mid, $realtime);
    end
  endtask

  int n;

  initial begin
    #0.1;
    begin_case("wrappers hold their start state from t = 0");
    expect_true(!$isunknown({search_out, loop_out, cold_out}), "known outputs");
    expect_true(enables_of(search_out) && enables_of(loop_out), "search and loop start enabled");
    expect_true(band_of(search_out) == band_arg && preset_of(search_out) && !pump_of(search_out),
                "search at the start band with preset");
    expect_true(band_of(loop_out) == band_arg && !preset_of(loop_out) && pump_of(loop_out),
                "loop at the start band with the pump on");
    expect_true(p_of(search_out) == 8 && p_of(loop_out) == 8 && p_of(cold_out) == 8, "p = 8");
    expect_true(!enables_of(cold_out) && preset_of(cold_out), "cold start in reset levels");
    expect_true(!$isunknown(fractional_out) && enables_of(fractional_out) && band_of(fractional_out) == band_arg &&
                !preset_of(fractional_out) && pump_of(fractional_out) && p_of(fractional_out) == 8,
                "fractional wrapper at the start band with the pump on");
    expect_true(u_fractional.u_logic.ref_rst_n === 1'b1 && u_fractional.u_logic.div_rst_n === 1'b1,
                "fractional wrapper out of reset");
    end_case();

    @(negedge ref_clk);
    #1;
    begin_case("search wrapper starts its first frame at the given band");
    expect_true(mid == 0 && start_of(search_out) && !reset_of(search_out), "start on mid-cycle 0");
    expect_true(band_of(search_out) == band_arg, "start band");
    expect_true(p_of(search_out) == 8 && preset_of(search_out) && !pump_of(search_out), "p 8, preset, pump off");
    repeat (5) @(negedge ref_clk);
    #1 expect_true(compare_of(search_out), "compare on mid-cycle 5");
    @(negedge ref_clk);
    #1 expect_true(band_of(search_out) == band_arg + 1 || band_arg == 15, "band steps on mid-cycle 6");
    end_case();

    begin_case("loop wrapper runs in BOOST at the given band");
    n = 0;
    outside = 1'b1;
    @(negedge ref_clk);
    #1 expect_true(boost_of(loop_out), "boost after an outside cycle");
    outside = 1'b0;
    repeat (LOCK_CYCLES + 40) begin
      @(posedge div_clk);
      #1;
      expect_true(p_of(loop_out) == 8 && band_of(loop_out) == band_arg, "p 8 at the start band");
      expect_true(!preset_of(loop_out) && pump_of(loop_out) && reset_of(loop_out), "loop closed, tvc idle");
      if (loop_out[1]) n++;
    end
    expect_true(n > 0, $sformatf("lock flag after %0d inside cycles", LOCK_CYCLES));
    expect_true(u_loop.u_logic.u_sequencer.state == LOCK, "LOCK");
    expect_true(u_fractional.u_logic.u_sequencer.state == LOCK && !u_fractional.u_logic.u_mash.hold &&
                p_of(fractional_out) == 8, "fractional wrapper locks with the modulator released");
    end_case();

    begin_case("cold wrapper writes TARGET on mid-cycle 1 and runs BIAS");
    expect_true(cold_write_mid == 1, $sformatf("write sampled on mid-cycle %0d", cold_write_mid));
    expect_true(u_cold.u_logic.u_regs.target == {5'd24, 20'd0}, "TARGET 24.0");
    expect_true(cold_search_mid == 16, $sformatf("SEARCH on mid-cycle %0d", cold_search_mid));
    end_case();

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
