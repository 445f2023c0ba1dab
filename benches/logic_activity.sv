`timescale 1ns/1ps
module kedss_logic_activity;
  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        rst_n   = 1'b0;
  logic [1:0]  addr    = 2'd2;
  logic [31:0] wdata   = 32'd0;
  logic        write   = 1'b0;
  logic        outside = 1'b0;
  logic        late    = 1'b0;
  logic        faster  = 1'b1;
  logic        done    = 1'b1;
  logic [31:0] rdata;
  logic [3:0]  band, p;
  logic        preset, pump_en, boost, tvc_start, tvc_reset, tvc_compare, bias_en, vco_en;
  logic        lock, loss_of_lock;
  int          word, cycles, waited;
  logic [15:0] seen = '0;

  kedss_logic dut (.*);

  // both clocks at 40 MHz, the divided one 3 ns behind
  always #12.5 ref_clk = !ref_clk;
  initial begin
    #3.0;
    forever #12.5 div_clk = !div_clk;
  end

  // The target is written through the bus, the first search frame fires and the phase error
  // stays inside the window, so the sequencer goes through BOOST to LOCK on its own.
  initial begin
    if (!$value$plusargs("target=%d", word))
      $fatal(1, "no +target");
    if (!$value$plusargs("cycles=%d", cycles))
      $fatal(1, "no +cycles");

    // a write is lost while the synchronised resets are still asserted, so it waits and is read back
    #40 rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    addr  = 2'd0;
    wdata = word;
    write = 1'b1;
    @(posedge ref_clk);
    write = 1'b0;
    @(posedge ref_clk);
    if (rdata[24:0] !== word[24:0])
      $fatal(1, "TARGET reads %h after a write of %h", rdata[24:0], word[24:0]);
    addr  = 2'd2;
    wdata = 32'd0;

    waited = 0;
    while (!lock && waited < 4000) begin
      @(posedge ref_clk);
      waited++;
    end
    if (!lock)
      $fatal(1, "no lock after %0d reference cycles", waited);
    $display("locked after %0d reference cycles", waited);

    // the modulator must be running the word, not holding its integer part
    repeat (64) begin
      @(posedge div_clk);
      seen[p] = 1'b1;
    end
    if ((word[19:0] != 0) && ($countones(seen) < 2))
      $fatal(1, "p stayed at %0d in LOCK for a fractional word", p);

    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    repeat (cycles) @(posedge div_clk);
    $dumpflush;
    $display("dumped %0d divided cycles", cycles);
    $finish;
  end
endmodule
