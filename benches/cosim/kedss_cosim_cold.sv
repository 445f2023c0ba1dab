`timescale 1ns/1ps
module kedss_cosim_cold
  import kedss_pkg::*;
(
  input  logic [5:0]  analog_in,
  output logic [17:0] logic_out
);

  logic        rst_n;
  logic [1:0]  addr;
  logic [31:0] wdata;
  logic        write;

  // an unknown or floating input reads as 0, so no false clock edge appears at t = 0
  logic [5:0] level;
  assign level = {analog_in[5] === 1'b1, analog_in[4] === 1'b1, analog_in[3] === 1'b1,
                  analog_in[2] === 1'b1, analog_in[1] === 1'b1, analog_in[0] === 1'b1};

  kedss_logic u_logic (
    .ref_clk      (level[5]),
    .div_clk      (level[4]),
    .rst_n,
    .addr,
    .wdata,
    .write,
    .rdata        (),
    .outside      (level[3]),
    .late         (level[2]),
    .faster       (level[1]),
    .done         (level[0]),
    .band         (logic_out[17:14]),
    .p            (logic_out[13:10]),
    .preset       (logic_out[9]),
    .pump_en      (logic_out[8]),
    .boost        (logic_out[7]),
    .tvc_start    (logic_out[6]),
    .tvc_reset    (logic_out[5]),
    .tvc_compare  (logic_out[4]),
    .bias_en      (logic_out[3]),
    .vco_en       (logic_out[2]),
    .lock         (logic_out[1]),
    .loss_of_lock (logic_out[0])
  );

  // Reset in zero time at t = 0, then TARGET 24.0 sampled on mid-cycle 1. The reference
  // domain leaves reset on its second falling edge, and mid-cycle 0 is the edge after.
  initial begin
    addr  = ADDR_STATUS;
    wdata = 32'd0;
    write = 1'b0;

    rst_n = 1'b1;
    #0 rst_n = 1'b0;
    #0 rst_n = 1'b1;

    wait (u_logic.ref_rst_n === 1'b1);
    @(negedge level[5]);
    @(posedge level[5]);
    addr  = ADDR_TARGET;
    wdata = {7'd0, 5'd24, 20'd0};
    write = 1'b1;
    @(posedge level[5]);
    addr  = ADDR_STATUS;
    wdata = 32'd0;
    write = 1'b0;
  end

endmodule
