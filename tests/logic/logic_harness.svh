// clocks, stand-ins, bus tasks and case bookkeeping shared by the kedss_logic testbenches

  localparam real TREF = 25.0;

  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n;
  logic [1:0]  addr = ADDR_STATUS;
  logic [31:0] wdata = '0;
  logic        write = 1'b0;
  logic [31:0] rdata;
  logic        outside = 1'b0;
  logic        late = 1'b0;
  logic        faster, done;
  logic [3:0]  band, p;
  logic        preset, pump_en, boost, tvc_start, tvc_reset, tvc_compare;
  logic        bias_en, vco_en, lock, loss_of_lock;

  logic [15:0] faster_bands = '0;
  logic [15:0] done_bands = '1;
  logic [15:0] late_done_bands = '0;

  always #(TREF / 2) ref_clk = !ref_clk;

  // the divided clock stops in its low phase while div_run is clear
  real tdiv = 26.3;
  bit  div_run = 1'b1;
  always begin
    #(tdiv / 2);
    if (div_run || div_clk)
      div_clk = !div_clk;
  end

  kedss_logic dut (.*);

  tvc_standin u_tvc (
    .ref_clk, .start (tvc_start), .reset (tvc_reset), .compare (tvc_compare),
    .band, .faster_bands, .done_bands, .late_done_bands, .faster, .done
  );

  // pfd stand-in, outside and late valid 5 ns after each reference edge; late is only ever
  // set together with outside, as the pfd's late flag is
  bit     outside_script[$];
  bit     outside_default = 1'b0;
  int     outside_percent = 0;
  bit     late_default = 1'b0;
  integer seed = 1;

  always @(posedge ref_clk) begin
    bit value;
    if (outside_script.size() > 0)
      value = outside_script.pop_front();
    else if (outside_percent > 0)
      value = $unsigned($random(seed)) % 100 < outside_percent;
    else
      value = outside_default;
    outside <= #5 value;
    late    <= #5 value && late_default;
  end

  // Mid-cycle 0 is the first falling edge at which the reference domain is out of reset. The
  // synchronised reset rises by a nonblocking write, so this reads it as it was before the edge.
  int  mid = -1;
  bit  outside_at_mid;
  bit  pump_en_at_mid;
  real last_fall;

  always @(negedge ref_clk) begin
    if (dut.ref_rst_n === 1'b1)
      mid = mid + 1;
    else
      mid = -1;
    outside_at_mid = outside;
    pump_en_at_mid = pump_en;
    last_fall      = $realtime;
  end

  // every output moves on a reference falling edge only
  int misaligned = 0;
  always @(band, preset, pump_en, boost, tvc_start, tvc_reset, tvc_compare, bias_en, vco_en,
           lock, loss_of_lock)
    if (rst_n === 1'b1 && $realtime != last_fall)
      misaligned++;

  // unknown outputs anywhere after the first reset
  int  unknown = 0;
  bit  reset_seen = 1'b0;
  wire [31:0] outputs = {band, p, preset, pump_en, boost, tvc_start, tvc_reset, tvc_compare,
                         bias_en, vco_en, lock, loss_of_lock};
  always @(negedge ref_clk or posedge div_clk or posedge ref_clk)
    if (reset_seen && ($isunknown(outputs) || $isunknown(rdata)))
      unknown++;

  // p history on the divided clock
  real p_changed;
  always @(p) p_changed = $realtime;

  // case bookkeeping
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
        $display("  %s: %s at mid-cycle %0d, t = %0.1f ns", case_name, what, mid, $realtime);
    end
  endtask

  task automatic finish_bench();
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  endtask

  // STATUS through the bus; addr rests on STATUS between bus cycles
  function automatic state_t status_state();
    return state_t'(rdata[10:8]);
  endfunction

  task automatic tick(int cycles = 1);
    repeat (cycles) @(negedge ref_clk);
    #1;
  endtask

  // the write is sampled on the next mid-cycle, and the task returns 2 ns after it
  task automatic bus_write(logic [1:0] address, logic [31:0] data);
    @(posedge ref_clk);
    addr  = address;
    wdata = data;
    write = 1'b1;
    @(negedge ref_clk);
    #1;
    addr  = ADDR_STATUS;
    wdata = '0;
    write = 1'b0;
    #1;
  endtask

  // read data is combinational from the address
  task automatic bus_read(logic [1:0] address, output logic [31:0] data);
    addr = address;
    #1;
    data = rdata;
    addr = ADDR_STATUS;
    #1;
  endtask

  function automatic logic [31:0] ratio(int nint, int nfrac);
    return {7'd0, 5'(nint), 20'(nfrac)};
  endfunction

  task automatic apply_reset();
    outside_script.delete();
    outside_default = 1'b0;
    outside_percent = 0;
    late_default    = 1'b0;
    faster_bands    = '0;
    done_bands      = '1;
    late_done_bands = '0;
    div_run         = 1'b1;
    rst_n = 1'b0;
    repeat (3) @(posedge ref_clk);
    #2 rst_n = 1'b1;
    reset_seen = 1'b1;
    // returns 2 ns after the rising edge before mid-cycle 0, as a release without synchronisers would
    wait (dut.ref_rst_n === 1'b1);
    @(posedge ref_clk);
    #2;
  endtask

  task automatic wait_state(state_t target_state, int limit, string what);
    int n = 0;
    while (status_state() != target_state && n < limit) begin
      tick();
      n++;
    end
    expect_true(status_state() == target_state, what);
  endtask

  // from reset, through the search that fires at band, into BOOST
  task automatic run_to_boost(int fire_band);
    apply_reset();
    faster_bands = 16'hffff << fire_band;
    wait_state(BOOST, 16 + 40 + 8 * (fire_band + 1), "reach BOOST");
  endtask

  task automatic run_to_lock(int fire_band);
    run_to_boost(fire_band);
    outside_default = 1'b0;
    wait_state(LOCK, LOCK_CYCLES + 10, "reach LOCK");
  endtask
