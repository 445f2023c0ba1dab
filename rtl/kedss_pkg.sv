package kedss_pkg;

  typedef enum logic [2:0] {
    BIAS   = 3'd0,
    SEARCH = 3'd1,
    BOOST  = 3'd2,
    LOCK   = 3'd3,
    SPREAD = 3'd4,
    ERROR  = 3'd5
  } state_t;

  // register map
  localparam logic [1:0] ADDR_TARGET = 2'd0;
  localparam logic [1:0] ADDR_SPREAD = 2'd1;
  localparam logic [1:0] ADDR_STATUS = 2'd2;

  // N.frac as NINT [24:20], NFRAC [19:0]
  localparam logic [24:0] TARGET_MIN   = {5'd18, 20'd0};
  localparam logic [24:0] TARGET_MAX   = {5'd24, 20'd0};
  localparam logic [24:0] TARGET_RESET = TARGET_MAX;
  localparam logic [3:0]  DEPTH_MAX    = 4'd8;
  localparam logic [3:0]  DEPTH_RESET  = 4'd4;

  localparam int BIAS_CYCLES   = 16;
  localparam int PRESET_CYCLES = 8;
  localparam int LOCK_CYCLES   = 16;
  localparam int LOSS_CYCLES   = 4;

endpackage
