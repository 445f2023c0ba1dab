module kedss_sequencer
  import kedss_pkg::*;
#(
  parameter int BIAS_RUN     = BIAS_CYCLES,
  parameter int PRESET_RUN   = PRESET_CYCLES,
  parameter int RECOVERY_RUN = RECOVERY_CYCLES,
  parameter int STEP_LIMIT   = RECOVERY_STEPS
) (
  input  logic       ref_clk,
  input  logic       rst_n,

  input  logic       faster,
  input  logic       done,
  input  logic       outside,
  input  logic       late,
  input  logic       lock_hit,
  input  logic       loss_hit,
  input  logic       retarget,
  input  logic       respread,
  input  logic       spreading,
  input  logic       xfer_idle,
  input  logic       xfer_timeout,

  output state_t     state,
  output logic [3:0] band,
  output logic       preset,
  output logic       pump_en,
  output logic       boost,
  output logic       bias_en,
  output logic       vco_en,
  output logic       tvc_start,
  output logic       tvc_reset,
  output logic       tvc_compare,
  output logic       lock,
  output logic       hold,
  output logic       launch,
  output logic       lost,
  output logic       search_error
);

  // one counter serves BIAS, the presets and the BOOST time limit
  localparam int COUNT_TOP   = BIAS_RUN > PRESET_RUN ? (BIAS_RUN > RECOVERY_RUN ? BIAS_RUN : RECOVERY_RUN)
                                                     : (PRESET_RUN > RECOVERY_RUN ? PRESET_RUN : RECOVERY_RUN);
  localparam int COUNT_WIDTH = $clog2(COUNT_TOP + 1);
  localparam int STEP_WIDTH  = $clog2(STEP_LIMIT + 1);

  if (BIAS_RUN < 1 || PRESET_RUN < 1 || RECOVERY_RUN < 1 || STEP_LIMIT < 1 ||
      COUNT_TOP >= 2 ** COUNT_WIDTH || STEP_LIMIT >= 2 ** STEP_WIDTH) begin : g_count_check
    $error("kedss_sequencer: a count does not fit its counter");
  end

  logic [COUNT_WIDTH-1:0] count;
  logic [STEP_WIDTH-1:0]  steps;
  logic                   framing;
  logic [2:0]             slot;
  logic                   recovering;
  logic                   late_seen;
  logic                   done_armed;

  state_t                 state_next;
  logic [3:0]             band_next;
  logic [COUNT_WIDTH-1:0] count_next;
  logic [STEP_WIDTH-1:0]  steps_next;
  logic                   framing_next;
  logic [2:0]             slot_next;
  logic                   recovering_next;
  logic                   launch_next, error_next;
  logic                   closed_next, frame_open_next;

  // next state
  always_comb begin
    state_next      = state;
    band_next       = band;
    count_next      = (count == COUNT_WIDTH'(COUNT_TOP)) ? count : count + 1'b1;
    steps_next      = steps;
    framing_next    = framing;
    slot_next       = slot + 3'd1;
    recovering_next = recovering;
    launch_next     = 1'b0;
    lost            = 1'b0;
    error_next      = search_error;

    case (state)
      BIAS: begin
        if (count == COUNT_WIDTH'(BIAS_RUN)) begin
          state_next   = SEARCH;
          framing_next = 1'b0;
          launch_next  = 1'b1;
        end
      end

      // slot is the mid-cycle just passed, so the decision is taken when it steps from 5 to 6
      SEARCH: begin
        if (!framing) begin
          if (count >= COUNT_WIDTH'(PRESET_RUN) && xfer_idle) begin
            framing_next = 1'b1;
            slot_next    = 3'd0;
          end
        end else if (slot == 3'd5) begin
          if (faster && done_armed) begin
            state_next   = BOOST;
            framing_next = 1'b0;
            count_next   = COUNT_WIDTH'(1);
            steps_next   = '0;
            launch_next  = 1'b1;
          end else if (band == 4'd15) begin
            state_next   = ERROR;
            framing_next = 1'b0;
            error_next   = 1'b1;
            launch_next  = 1'b1;
          end else begin
            band_next = band + 4'd1;
          end
        end
      end

      // count holds the cycles since BOOST began, or since the recovery preset began
      BOOST: begin
        if (recovering) begin
          if (count == COUNT_WIDTH'(PRESET_RUN)) begin
            recovering_next = 1'b0;
            count_next      = COUNT_WIDTH'(1);
          end
        end else if (lock_hit) begin
          state_next  = LOCK;
          steps_next  = '0;
          launch_next = 1'b1;
        end else if (count == COUNT_WIDTH'(RECOVERY_RUN)) begin
          if (steps == STEP_WIDTH'(STEP_LIMIT) || band == 4'd0 || band == 4'd15) begin
            state_next  = ERROR;
            error_next  = 1'b1;
            launch_next = 1'b1;
          end else begin
            band_next       = late_seen ? band + 4'd1 : band - 4'd1;
            steps_next      = steps + 1'b1;
            recovering_next = 1'b1;
            count_next      = COUNT_WIDTH'(1);
          end
        end
      end

      LOCK, SPREAD: begin
        if (loss_hit) begin
          state_next  = BOOST;
          count_next  = COUNT_WIDTH'(1);
          lost        = 1'b1;
          launch_next = 1'b1;
        end else begin
          if (state == LOCK && spreading)
            state_next = SPREAD;
          if (state == SPREAD && !spreading && xfer_idle)
            state_next = LOCK;
          if (respread)
            launch_next = 1'b1;
        end
      end

      default: ;
    endcase

    // a transfer that is never acknowledged means there is no divided clock
    if (xfer_timeout && state != ERROR && state_next != ERROR) begin
      state_next      = ERROR;
      framing_next    = 1'b0;
      recovering_next = 1'b0;
      error_next      = 1'b1;
      launch_next     = 1'b1;
    end

    // a retarget after BIAS restarts the search at band 0; count starts at 1 on the
    // edge that raises the preset, so it holds the cycles the preset has run
    if (retarget && state != BIAS) begin
      state_next      = SEARCH;
      band_next       = 4'd0;
      count_next      = COUNT_WIDTH'(1);
      steps_next      = '0;
      framing_next    = 1'b0;
      recovering_next = 1'b0;
      launch_next     = 1'b1;
      error_next      = 1'b0;
    end

    if (!framing_next)
      slot_next = 3'd0;
  end

  assign closed_next     = (state_next == BOOST && !recovering_next) || state_next == LOCK ||
                           state_next == SPREAD;
  assign frame_open_next = state_next == SEARCH && framing_next && slot_next != 3'd7;

  // registered outputs
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= BIAS;
      band         <= 4'd0;
      count        <= '0;
      steps        <= '0;
      framing      <= 1'b0;
      slot         <= 3'd0;
      recovering   <= 1'b0;
      late_seen    <= 1'b0;
      done_armed   <= 1'b0;
      preset       <= 1'b1;
      pump_en      <= 1'b0;
      boost        <= 1'b0;
      bias_en      <= 1'b0;
      vco_en       <= 1'b0;
      tvc_start    <= 1'b0;
      tvc_reset    <= 1'b1;
      tvc_compare  <= 1'b0;
      lock         <= 1'b0;
      hold         <= 1'b1;
      launch       <= 1'b0;
      search_error <= 1'b0;
    end else begin
      state        <= state_next;
      band         <= band_next;
      count        <= count_next;
      steps        <= steps_next;
      framing      <= framing_next;
      slot         <= slot_next;
      recovering   <= recovering_next;
      preset       <= !closed_next;
      pump_en      <= closed_next;
      // the pfd is held reset while the pump is off and its window flags keep their old state, so the
      // edge that enables the pump takes no outside
      boost        <= closed_next && state_next == BOOST && outside && pump_en;
      bias_en      <= 1'b1;
      vco_en       <= 1'b1;
      tvc_start    <= frame_open_next;
      tvc_reset    <= !frame_open_next;
      tvc_compare  <= frame_open_next && slot_next == 3'd5;
      lock         <= state_next == LOCK || state_next == SPREAD;
      hold         <= state_next == BIAS || state_next == SEARCH || state_next == ERROR;
      launch       <= launch_next;
      search_error <= error_next;

      // done is taken on the edge that raises compare, before the comparator is clocked, because a
      // window that closes after the comparator's edge was read while open and reads as faster
      if (frame_open_next && slot_next == 3'd5)
        done_armed <= done;
      else if (!frame_open_next)
        done_armed <= 1'b0;

      // sign of the last phase error outside the window, for band recovery
      if (pump_en && outside)
        late_seen <= late;
    end
  end

endmodule
