module kedss_mash
  import kedss_pkg::*;
(
  input  logic        div_clk,
  input  logic        rst_n,

  input  logic        xfer_req,
  input  logic [24:0] xfer_target,
  input  logic        xfer_hold,
  input  logic        xfer_spread,
  input  logic [3:0]  xfer_depth,
  input  logic        xfer_abort,
  output logic        xfer_ack,

  output logic [24:0] target,
  output logic        hold,
  output logic        spread,
  output logic [3:0]  depth,
  output logic        abort,

  input  logic [19:0] deviation,
  output logic [3:0]  p
);

  logic        req_meta, req_sync, req_seen, ack_delay;

  logic [19:0] acc1, acc2;
  logic        carry2_delay;

  logic [24:0] word;
  logic [20:0] sum1, sum2;
  logic [5:0]  ratio, rounded;
  logic        integer_mode;

  // the down-spread deviation is taken off the target word
  assign word         = target - {5'd0, deviation};
  assign integer_mode = target[19:0] == '0 && deviation == '0;

  // mash 1-1
  assign sum1  = {1'b0, acc1} + {1'b0, word[19:0]};
  assign sum2  = {1'b0, acc2} + {1'b0, sum1[19:0]};
  assign ratio = {1'b0, word[24:20]} + {5'd0, sum1[20]} + {5'd0, sum2[20]} - {5'd0, carry2_delay};

  assign rounded = {1'b0, target[24:20]} + {5'd0, target[19]};

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      req_meta     <= 1'b0;
      req_sync     <= 1'b0;
      req_seen     <= 1'b0;
      ack_delay    <= 1'b0;
      xfer_ack     <= 1'b0;
      target       <= TARGET_RESET;
      hold         <= 1'b1;
      spread       <= 1'b0;
      depth        <= DEPTH_RESET;
      abort        <= 1'b1;
      acc1         <= '0;
      acc2         <= '0;
      carry2_delay <= 1'b0;
      p            <= 4'(TARGET_RESET[24:20] - 5'd16);
    end else begin
      // receive side of the handshake; the shadow data is stable while the request is open
      req_meta <= xfer_req;
      req_sync <= req_meta;
      if (req_sync != req_seen) begin
        req_seen <= req_sync;
        target   <= xfer_target;
        hold     <= xfer_hold;
        spread   <= xfer_spread;
        depth    <= xfer_depth;
        abort    <= xfer_abort;
      end

      // p takes the new word one edge after the load, and the acknowledge follows one
      // whole divided period later, so the ratio is in force when the sequencer sees it
      ack_delay <= req_seen;
      xfer_ack  <= ack_delay;

      // a residue left in the accumulators would dither an integer ratio, so clear them
      if (hold || integer_mode) begin
        acc1         <= '0;
        acc2         <= '0;
        carry2_delay <= 1'b0;
        p            <= hold ? 4'(rounded - 6'd16) : 4'(word[24:20] - 5'd16);
      end else begin
        acc1         <= sum1[19:0];
        acc2         <= sum2[19:0];
        carry2_delay <= sum2[20];
        p            <= 4'(ratio - 6'd16);
      end
    end
  end

endmodule
