`timescale 1ns/1ps
module kedss_cosim_loop
  import kedss_pkg::*;
(
  input  logic [5:0]  analog_in,
  output logic [17:0] logic_out
);

  logic       rst_n;
  logic [3:0] start_band;
  real        release_ns;
  logic       pump_en;
  logic       released;

  // an unknown or floating input reads as 0, so no false clock edge appears at t = 0
  logic [5:0] level;
  assign level = {analog_in[5] === 1'b1, analog_in[4] === 1'b1, analog_in[3] === 1'b1,
                  analog_in[2] === 1'b1, analog_in[1] === 1'b1, analog_in[0] === 1'b1};

  kedss_logic u_logic (
    .ref_clk      (level[5]),
    .div_clk      (level[4]),
    .rst_n,
    .addr         (kedss_pkg::ADDR_STATUS),
    .wdata        (32'd0),
    .write        (1'b0),
    .rdata        (),
    .outside      (level[3]),
    .late         (level[2]),
    .faster       (level[1]),
    .done         (level[0]),
    .band         (logic_out[17:14]),
    .p            (logic_out[13:10]),
    .preset       (logic_out[9]),
    .pump_en      (pump_en),
    .boost        (logic_out[7]),
    .tvc_start    (logic_out[6]),
    .tvc_reset    (logic_out[5]),
    .tvc_compare  (logic_out[4]),
    .bias_en      (logic_out[3]),
    .vco_en       (logic_out[2]),
    .lock         (logic_out[1]),
    .loss_of_lock (logic_out[0])
  );

  // Reset and start state in zero time at t = 0. A Verilog delay here can end up
  // behind a time step that ngspice rejects, which the cosimulation cannot undo.
  // The wait and the #0 after it let every flop schedule its reset first, once the
  // synchronised resets have fallen, so these later nonblocking writes win. The
  // synchronisers are set released, or they would reset the start state again.
  initial begin
    if (!$value$plusargs("band=%d", start_band))
      start_band = 4'd0;
    if (!$value$plusargs("release_ns=%f", release_ns))
      release_ns = 0.0;

    rst_n = 1'b1;
    #0 rst_n = 1'b0;
    wait (u_logic.ref_rst_n === 1'b0 && u_logic.div_rst_n === 1'b0);
    #0;
    u_logic.u_ref_reset.stage      <= 2'b11;
    u_logic.u_div_reset.stage      <= 2'b11;
    u_logic.u_regs.target          <= {5'd24, 20'd0};
    u_logic.u_regs.xfer_target     <= {5'd24, 20'd0};
    u_logic.u_regs.xfer_hold       <= 1'b0;
    u_logic.u_mash.target          <= {5'd24, 20'd0};
    u_logic.u_mash.hold            <= 1'b0;
    u_logic.u_sequencer.state      <= BOOST;
    u_logic.u_sequencer.band       <= start_band;
    u_logic.u_sequencer.bias_en    <= 1'b1;
    u_logic.u_sequencer.vco_en     <= 1'b1;
    u_logic.u_sequencer.preset     <= 1'b0;
    u_logic.u_sequencer.pump_en    <= 1'b1;
    u_logic.u_sequencer.hold       <= 1'b0;
    u_logic.u_sequencer.tvc_reset  <= 1'b1;
    rst_n = 1'b1;
  end

  // the pump stays off, and the pfd held reset, until the first falling reference edge after
  // the given time, so the pfd starts empty when the loop closes
  initial released = 1'b0;
  always @(negedge level[5])
    if ($realtime >= release_ns)
      released = 1'b1;

  assign logic_out[8] = pump_en && (released || release_ns == 0.0);

endmodule
