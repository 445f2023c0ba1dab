module kedss_regs
  import kedss_pkg::*;
#(
  parameter int TIMEOUT_CYCLES = HANDSHAKE_CYCLES
) (
  input  logic        ref_clk,
  input  logic        rst_n,

  input  logic [1:0]  addr,
  input  logic [31:0] wdata,
  input  logic        write,
  output logic [31:0] rdata,

  input  state_t      state,
  input  logic [3:0]  band,
  input  logic        lock,
  input  logic        search_error,
  input  logic        lost,
  output logic        loss_of_lock,
  output logic        retarget,
  output logic        respread,

  input  logic        launch,
  input  logic        hold,
  output logic        xfer_idle,
  output logic        xfer_timeout,
  output logic        xfer_req,
  output logic [24:0] xfer_target,
  output logic        xfer_hold,
  output logic        xfer_spread,
  output logic [3:0]  xfer_depth,
  output logic        xfer_abort,
  input  logic        xfer_ack,

  input  logic        spread_active,
  output logic        spreading
);

  localparam int TIMER_WIDTH = $clog2(TIMEOUT_CYCLES + 1);

  if (TIMEOUT_CYCLES < 2 || TIMEOUT_CYCLES >= 2 ** TIMER_WIDTH) begin : g_count_check
    $error("kedss_regs: the handshake timeout does not fit its counter");
  end

  logic [24:0] target;
  logic        spread_en;
  logic [3:0]  depth;
  logic        refused;

  logic        ack_meta, ack_sync, pending;
  logic        active_meta;
  logic        busy, send, waiting;
  logic [TIMER_WIDTH-1:0] timer;

  // write decode
  logic target_write, spread_write, status_write;
  logic target_legal, spread_legal;

  assign target_write = write && addr == ADDR_TARGET;
  assign spread_write = write && addr == ADDR_SPREAD;
  assign status_write = write && addr == ADDR_STATUS;
  assign target_legal = wdata[31:25] == '0 && wdata[24:0] >= TARGET_MIN && wdata[24:0] <= TARGET_MAX;
  assign spread_legal = wdata[7:4] <= DEPTH_MAX;

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      target       <= TARGET_RESET;
      spread_en    <= 1'b0;
      depth        <= DEPTH_RESET;
      refused      <= 1'b0;
      loss_of_lock <= 1'b0;
      retarget     <= 1'b0;
      respread     <= 1'b0;
    end else begin
      retarget <= target_write && target_legal;
      respread <= spread_write && spread_legal;
      if (target_write && target_legal)
        target <= wdata[24:0];
      if (spread_write && spread_legal) begin
        spread_en <= wdata[0];
        depth     <= wdata[7:4];
      end

      // sticky bits, a new event wins over a clear
      if ((target_write && !target_legal) || (spread_write && !spread_legal))
        refused <= 1'b1;
      else if (status_write && wdata[3])
        refused <= 1'b0;
      if (lost)
        loss_of_lock <= 1'b1;
      else if (status_write && wdata[1])
        loss_of_lock <= 1'b0;
    end
  end

  // shadow register and toggle request toward the divided clock
  assign busy         = xfer_req ^ ack_sync;
  assign send         = (launch || pending) && !busy;
  assign waiting      = busy || pending;
  assign xfer_idle    = !busy && !pending && !launch;
  assign xfer_timeout = waiting && !launch && timer == TIMER_WIDTH'(TIMEOUT_CYCLES - 1);

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ack_meta    <= 1'b0;
      ack_sync    <= 1'b0;
      active_meta <= 1'b0;
      spreading   <= 1'b0;
      pending     <= 1'b0;
      timer       <= '0;
      xfer_req    <= 1'b0;
      xfer_target <= TARGET_RESET;
      xfer_hold   <= 1'b1;
      xfer_spread <= 1'b0;
      xfer_depth  <= DEPTH_RESET;
      xfer_abort  <= 1'b1;
    end else begin
      ack_meta    <= xfer_ack;
      ack_sync    <= ack_meta;
      active_meta <= spread_active;
      spreading   <= active_meta;

      // a request during a transfer waits, and then sends the latest values
      if (launch && busy)
        pending <= 1'b1;
      if (send) begin
        pending     <= 1'b0;
        xfer_target <= target;
        xfer_hold   <= hold;
        xfer_spread <= spread_en && lock;
        xfer_depth  <= depth;
        xfer_abort  <= !lock;
        xfer_req    <= !xfer_req;
      end

      // each request has its own time limit
      if (!waiting || launch || send)
        timer <= '0;
      else if (timer != TIMER_WIDTH'(TIMEOUT_CYCLES))
        timer <= timer + 1'b1;
    end
  end

  // read mux
  always_comb begin
    rdata = '0;
    case (addr)
      ADDR_TARGET: rdata[24:0] = target;
      ADDR_SPREAD: rdata[7:0]  = {depth, 3'b000, spread_en};
      ADDR_STATUS: rdata[10:0] = {state, band, refused, search_error, loss_of_lock, lock};
      default:     rdata = '0;
    endcase
  end

endmodule
