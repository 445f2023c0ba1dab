module kedss_lock_detector
  import kedss_pkg::*;
#(
  parameter int INSIDE_RUN  = LOCK_CYCLES,
  parameter int OUTSIDE_RUN = LOSS_CYCLES
) (
  input  logic ref_clk,
  input  logic rst_n,
  input  logic enable,
  input  logic outside,
  output logic lock_hit,
  output logic loss_hit
);

  localparam int INSIDE_WIDTH  = $clog2(INSIDE_RUN + 1);
  localparam int OUTSIDE_WIDTH = $clog2(OUTSIDE_RUN + 1);

  if (INSIDE_RUN < 1 || OUTSIDE_RUN < 1 || INSIDE_RUN >= 2 ** INSIDE_WIDTH ||
      OUTSIDE_RUN >= 2 ** OUTSIDE_WIDTH) begin : g_count_check
    $error("kedss_lock_detector: a run length does not fit its counter");
  end

  logic [INSIDE_WIDTH-1:0]  inside_count;
  logic [OUTSIDE_WIDTH-1:0] outside_count;

  // this sample completes the run
  assign lock_hit = enable && !outside && inside_count == INSIDE_WIDTH'(INSIDE_RUN - 1);
  assign loss_hit = enable && outside && outside_count == OUTSIDE_WIDTH'(OUTSIDE_RUN - 1);

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      inside_count  <= '0;
      outside_count <= '0;
    end else if (!enable) begin
      inside_count  <= '0;
      outside_count <= '0;
    end else if (outside) begin
      inside_count  <= '0;
      if (outside_count != OUTSIDE_WIDTH'(OUTSIDE_RUN))
        outside_count <= outside_count + 1'b1;
    end else begin
      outside_count <= '0;
      if (inside_count != INSIDE_WIDTH'(INSIDE_RUN))
        inside_count <= inside_count + 1'b1;
    end
  end

endmodule
