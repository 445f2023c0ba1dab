module kedss_sequencer
  import kedss_pkg::*;
(
  input  logic       ref_clk,
  input  logic       rst_n,

  input  logic       faster,
  input  logic       done,
  input  logic       outside,
  input  logic       lock_hit,
  input  logic       loss_hit,
  input  logic       retarget,
  input  logic       xfer_idle,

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

  localparam int COUNT_MAX = 31;

  logic [4:0] count;
  logic       framing;
  logic [2:0] slot;

  state_t     state_next;
  logic [3:0] band_next;
  logic [4:0] count_next;
  logic       framing_next;
  logic [2:0] slot_next;
  logic       launch_next, error_next;
  logic       closed_next, frame_open_next;

  // next state
  always_comb begin
    state_next   = state;
    band_next    = band;
    count_next   = (count == 5'(COUNT_MAX)) ? count : count + 5'd1;
    framing_next = framing;
    slot_next    = slot + 3'd1;
    launch_next  = 1'b0;
    lost         = 1'b0;
    error_next   = search_error;

    case (state)
      BIAS: begin
        if (count == 5'(BIAS_CYCLES)) begin
          state_next   = SEARCH;
          framing_next = 1'b0;
          launch_next  = 1'b1;
        end
      end

      // slot is the mid-cycle just passed, so the decision is taken when it steps from 5 to 6
      SEARCH: begin
        if (!framing) begin
          if (count >= 5'(PRESET_CYCLES) && xfer_idle) begin
            framing_next = 1'b1;
            slot_next    = 3'd0;
          end
        end else if (slot == 3'd5) begin
          if (faster && done) begin
            state_next   = BOOST;
            framing_next = 1'b0;
            launch_next  = 1'b1;
          end else if (band == 4'd15) begin
            state_next   = ERROR;
            framing_next = 1'b0;
            error_next   = 1'b1;
          end else begin
            band_next = band + 4'd1;
          end
        end
      end

      BOOST: begin
        if (lock_hit)
          state_next = LOCK;
      end

      LOCK, SPREAD: begin
        if (loss_hit) begin
          state_next = BOOST;
          lost       = 1'b1;
        end
      end

      default: ;
    endcase

    // a retarget after BIAS restarts the search at band 0; count starts at 1 on the
    // edge that raises the preset, so it holds the cycles the preset has run
    if (retarget && state != BIAS) begin
      state_next   = SEARCH;
      band_next    = 4'd0;
      count_next   = 5'd1;
      framing_next = 1'b0;
      launch_next  = 1'b1;
      error_next   = 1'b0;
    end

    if (!framing_next)
      slot_next = 3'd0;
  end

  assign closed_next     = state_next == BOOST || state_next == LOCK || state_next == SPREAD;
  assign frame_open_next = state_next == SEARCH && framing_next && slot_next != 3'd7;

  // registered outputs
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= BIAS;
      band         <= 4'd0;
      count        <= 5'd0;
      framing      <= 1'b0;
      slot         <= 3'd0;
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
      framing      <= framing_next;
      slot         <= slot_next;
      preset       <= !closed_next;
      pump_en      <= closed_next;
      boost        <= state_next == BOOST && outside;
      bias_en      <= 1'b1;
      vco_en       <= 1'b1;
      tvc_start    <= frame_open_next;
      tvc_reset    <= !frame_open_next;
      tvc_compare  <= frame_open_next && slot_next == 3'd5;
      lock         <= state_next == LOCK || state_next == SPREAD;
      hold         <= !closed_next;
      launch       <= launch_next;
      search_error <= error_next;
    end
  end

endmodule
