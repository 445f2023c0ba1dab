module kedss_logic
  import kedss_pkg::*;
(
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,

  input  logic [1:0]  addr,
  input  logic [31:0] wdata,
  input  logic        write,
  output logic [31:0] rdata,

  input  logic        outside,
  input  logic        late,
  input  logic        faster,
  input  logic        done,

  output logic [3:0]  band,
  output logic [3:0]  p,
  output logic        preset,
  output logic        pump_en,
  output logic        boost,
  output logic        tvc_start,
  output logic        tvc_reset,
  output logic        tvc_compare,
  output logic        bias_en,
  output logic        vco_en,
  output logic        lock,
  output logic        loss_of_lock
);

  logic        ref_rst_n, div_rst_n;

  state_t      state;
  logic        lock_hit, loss_hit, retarget, respread, lost, search_error;
  logic        launch, hold, xfer_idle, xfer_timeout;
  logic        xfer_req, xfer_hold, xfer_spread, xfer_abort, xfer_ack;
  logic [24:0] xfer_target;
  logic [3:0]  xfer_depth;
  logic        spreading;

  logic [24:0] target;
  logic        mash_hold, spread, abort;
  logic [3:0]  depth;
  logic [19:0] deviation;
  logic        spread_active;

  // reset synchronisers
  kedss_reset_sync #(.FALLING (1'b1)) u_ref_reset (.clk (ref_clk), .rst_n, .rst_sync_n (ref_rst_n));
  kedss_reset_sync #(.FALLING (1'b0)) u_div_reset (.clk (div_clk), .rst_n, .rst_sync_n (div_rst_n));

  // reference clock, falling edge
  kedss_regs u_regs (
    .ref_clk, .rst_n (ref_rst_n),
    .addr, .wdata, .write, .rdata,
    .state, .band, .lock, .search_error, .lost, .loss_of_lock, .retarget, .respread,
    .launch, .hold, .xfer_idle, .xfer_timeout, .xfer_req, .xfer_target, .xfer_hold,
    .xfer_spread, .xfer_depth, .xfer_abort, .xfer_ack,
    .spread_active, .spreading
  );

  kedss_sequencer u_sequencer (
    .ref_clk, .rst_n (ref_rst_n),
    .faster, .done, .outside, .late, .lock_hit, .loss_hit, .retarget, .respread, .spreading,
    .xfer_idle, .xfer_timeout,
    .state, .band, .preset, .pump_en, .boost, .bias_en, .vco_en,
    .tvc_start, .tvc_reset, .tvc_compare, .lock, .hold, .launch, .lost, .search_error
  );

  kedss_lock_detector u_lock_detector (
    .ref_clk, .rst_n (ref_rst_n),
    .enable (pump_en),
    .outside, .lock_hit, .loss_hit
  );

  // divided clock, rising edge
  kedss_mash u_mash (
    .div_clk, .rst_n (div_rst_n),
    .xfer_req, .xfer_target, .xfer_hold, .xfer_spread, .xfer_depth, .xfer_abort, .xfer_ack,
    .target, .hold (mash_hold), .spread, .depth, .abort,
    .deviation, .p
  );

  kedss_triangle u_triangle (
    .div_clk, .rst_n (div_rst_n),
    .target,
    .enable (spread),
    .depth,
    .abort  (abort || mash_hold),
    .deviation,
    .active (spread_active)
  );

endmodule
