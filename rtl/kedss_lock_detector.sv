module kedss_lock_detector
  import kedss_pkg::*;
(
  input  logic ref_clk,
  input  logic rst_n,
  input  logic enable,
  input  logic outside,
  output logic lock_hit,
  output logic loss_hit
);

  logic [4:0] inside_count;
  logic [2:0] outside_count;

  // this sample completes the run
  assign lock_hit = enable && !outside && inside_count == 5'(LOCK_CYCLES - 1);
  assign loss_hit = enable && outside && outside_count == 3'(LOSS_CYCLES - 1);

  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      inside_count  <= '0;
      outside_count <= '0;
    end else if (!enable) begin
      inside_count  <= '0;
      outside_count <= '0;
    end else if (outside) begin
      inside_count  <= '0;
      outside_count <= (outside_count == 3'(LOSS_CYCLES)) ? outside_count : outside_count + 3'd1;
    end else begin
      inside_count  <= (inside_count == 5'(LOCK_CYCLES)) ? inside_count : inside_count + 5'd1;
      outside_count <= '0;
    end
  end

endmodule
