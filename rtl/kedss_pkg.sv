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

  // sequence counts, in reference cycles; LOCK_CYCLES covers the model's slowest settling to 40 ppm after
  // the last cycle outside the window with every band's Kvco at 0.7 and 1.3 of its own (128 cycles at slow,
  // Kvco at 0.7) with 4 to spare
  localparam int BIAS_CYCLES      = 16;
  localparam int PRESET_CYCLES    = 8;
  localparam int LOCK_CYCLES      = 132;
  localparam int LOSS_CYCLES      = 4;
  localparam int RECOVERY_CYCLES  = 256;
  localparam int RECOVERY_STEPS   = 2;
  localparam int HANDSHAKE_CYCLES = 64;

  // spread, in divided cycles for each half of the triangle
  localparam int SPREAD_CYCLES = 640;

  // The triangle's step is (target >> 10) * depth * SPREAD_SCALE in units of 2^-40 of the ratio.
  // 2097 stands for 2^30 / 512000, low by 0.0073 %, so no divider is needed.
  localparam int SPREAD_SCALE = 2097;

endpackage
