module kedss_reset_sync #(
  parameter bit FALLING = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);

  // asserted at once, released on the second active edge
  logic [1:0] stage;

  if (FALLING) begin : g_falling
    always_ff @(negedge clk or negedge rst_n)
      if (!rst_n)
        stage <= 2'b00;
      else
        stage <= {stage[0], 1'b1};
  end else begin : g_rising
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n)
        stage <= 2'b00;
      else
        stage <= {stage[0], 1'b1};
  end

  assign rst_sync_n = stage[1];

endmodule
