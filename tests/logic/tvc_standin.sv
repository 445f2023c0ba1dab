`timescale 1ns/1ps
module tvc_standin (
  input  logic        ref_clk,
  input  logic        start,
  input  logic        reset,
  input  logic        compare,
  input  logic [3:0]  band,
  input  logic [15:0] faster_bands,
  input  logic [15:0] done_bands,
  input  logic [15:0] late_done_bands,
  output logic        faster,
  output logic        done
);

  logic released;
  int   edges;

  // release on edge 1, done a few edges later, comparator on the edge where compare is high
  always @(posedge ref_clk or posedge reset) begin
    if (reset) begin
      released <= 1'b0;
      edges    <= 0;
      faster   <= 1'b0;
      done     <= 1'b0;
    end else begin
      if (start)
        released <= 1'b1;
      if (released)
        edges <= edges + 1;
      if (released && edges == 3 && !late_done_bands[band])
        done <= #1 done_bands[band];
      if (compare)
        faster <= #1 faster_bands[band];
      // a window that closes 5 ns after the comparator's edge, before the sequencer's mid-cycle
      if (compare && late_done_bands[band])
        done <= #5 done_bands[band];
    end
  end

endmodule
