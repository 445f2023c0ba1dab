module kedss_triangle
  import kedss_pkg::*;
#(
  parameter int HALF_CYCLES = SPREAD_CYCLES
) (
  input  logic        div_clk,
  input  logic        rst_n,

  input  logic [24:0] target,
  input  logic        enable,
  input  logic [3:0]  depth,
  input  logic        abort,

  output logic [19:0] deviation,
  output logic        active
);

  localparam int COUNT_WIDTH = $clog2(2 * HALF_CYCLES);
  localparam int STEP_WIDTH  = 15 + 4 + $clog2(SPREAD_SCALE + 1);
  localparam int LEVEL_WIDTH = STEP_WIDTH + $clog2(HALF_CYCLES + 1);

  if (HALF_CYCLES < 2 || 2 * HALF_CYCLES - 1 >= 2 ** COUNT_WIDTH || LEVEL_WIDTH < 40) begin : g_count_check
    $error("kedss_triangle: the half period or the level does not fit its register");
  end

  logic [COUNT_WIDTH-1:0] count;
  logic [STEP_WIDTH-1:0]  step, step_next;
  logic [LEVEL_WIDTH-1:0] level;

  // deviation step for the depth code, 2^-40 of the ratio a divided cycle
  assign step_next = STEP_WIDTH'(target[24:10]) * STEP_WIDTH'(depth) * STEP_WIDTH'(SPREAD_SCALE);

  assign deviation = 20'(level >> 20);

  // The running profile is 1, 2 .. HALF_CYCLES steps and back down to 1, so it never reads zero and the
  // modulator is not cleared at the turn. Zero deviation is only reached when the triangle stops.
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      count  <= '0;
      step   <= '0;
      level  <= '0;
      active <= 1'b0;
    end else if (abort) begin
      count  <= '0;
      level  <= '0;
      active <= 1'b0;
    end else if (count == '0) begin
      // turn next to zero: the enable and a new depth act here
      if (enable) begin
        step   <= step_next;
        level  <= LEVEL_WIDTH'(step_next);
        count  <= COUNT_WIDTH'(1);
        active <= 1'b1;
      end else begin
        level  <= '0;
        active <= 1'b0;
      end
    end else begin
      if (count < COUNT_WIDTH'(HALF_CYCLES))
        level <= level + LEVEL_WIDTH'(step);
      else if (count > COUNT_WIDTH'(HALF_CYCLES))
        level <= level - LEVEL_WIDTH'(step);
      count <= (count == COUNT_WIDTH'(2 * HALF_CYCLES - 1)) ? '0 : count + 1'b1;
    end
  end

endmodule
