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

  state_t      state;
  logic        lock_hit, loss_hit, retarget, lost, search_error;
  logic        launch, hold, xfer_idle;
  logic        xfer_req, xfer_hold, xfer_ack;
  logic [24:0] xfer_target;
  logic        closed;

  assign closed = state == BOOST || state == LOCK || state == SPREAD;

  kedss_regs u_regs (
    .ref_clk, .rst_n,
    .addr, .wdata, .write, .rdata,
    .state, .band, .lock, .search_error, .lost, .loss_of_lock, .retarget,
    .launch, .hold, .xfer_idle, .xfer_req, .xfer_target, .xfer_hold, .xfer_ack
  );

  kedss_sequencer u_sequencer (
    .ref_clk, .rst_n,
    .faster, .done, .outside, .lock_hit, .loss_hit, .retarget, .xfer_idle,
    .state, .band, .preset, .pump_en, .boost, .bias_en, .vco_en,
    .tvc_start, .tvc_reset, .tvc_compare, .lock, .hold, .launch, .lost, .search_error
  );

  kedss_lock_detector u_lock_detector (
    .ref_clk, .rst_n,
    .enable (closed),
    .outside, .lock_hit, .loss_hit
  );

  // no triangle yet, so the deviation stays at zero
  kedss_mash u_mash (
    .div_clk, .rst_n,
    .xfer_req, .xfer_target, .xfer_hold, .xfer_ack,
    .deviation (20'd0),
    .p
  );

endmodule
