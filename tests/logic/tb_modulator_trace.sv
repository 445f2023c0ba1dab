`timescale 1ns/1ps
module tb_modulator_trace;
  import kedss_pkg::*;

  logic        div_clk = 1'b0;
  logic        rst_n = 1'b1;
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
  logic [19:0] deviation;
  logic        active;
  logic [3:0]  p;

  always #12.5 div_clk = !div_clk;

  // wired as in kedss_logic
  kedss_mash u_mash (.*);
  kedss_triangle u_triangle (
    .div_clk, .rst_n, .target, .enable (spread), .depth, .abort (abort || hold), .deviation, .active
  );

  task automatic send(logic [24:0] word, logic hold_bit, logic spread_bit, logic [3:0] code);
    @(negedge div_clk);
    xfer_target = word;
    xfer_hold   = hold_bit;
    xfer_spread = spread_bit;
    xfer_depth  = code;
    xfer_abort  = hold_bit || !spread_bit;
    xfer_req    = !xfer_req;
    do begin
      @(posedge div_clk);
      #1;
    end while (u_mash.req_seen != xfer_req);
  endtask

  logic [24:0] word;
  int          code, cycles;
  string       trace;

  // p after each divided edge from the first one after the load, as one hex digit an edge
  initial begin
    if (!$value$plusargs("target=%h", word))
      word = TARGET_RESET;
    if (!$value$plusargs("depth=%d", code))
      code = -1;
    if (!$value$plusargs("cycles=%d", cycles))
      cycles = 4096;

    #1 rst_n = 1'b0;
    #30 rst_n = 1'b1;
    send(word, 1'b1, 1'b0, DEPTH_RESET);
    repeat (4) @(posedge div_clk);
    send(word, 1'b0, code >= 0, code >= 0 ? 4'(code) : DEPTH_RESET);

    trace = "";
    repeat (cycles) begin
      @(posedge div_clk);
      #1 trace = {trace, $sformatf("%h", p)};
    end
    $display("trace %s", trace);
    $finish;
  end

endmodule
