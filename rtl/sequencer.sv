`timescale 1ns/1ps

module sequencer (
    input  logic [1:0] in_vec,
    output logic [7:0] out_vec
);

  localparam int TICKS = 16;

  logic       clk;
  logic       rst_n;
  logic [3:0] tick;
  logic [3:0] next_tick;
  logic       decided;
  logic       clr;
  logic       dump, rst, iso, cds, fb, intg, cmp;

  assign clk   = in_vec[0];
  assign rst_n = in_vec[1];

  assign next_tick = tick + 4'd1;

  // tick 15 during reset, so the first edge after release starts a period
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      tick    <= 4'(TICKS - 1);
      clr     <= 1'b1;
      decided <= 1'b0;
      dump    <= 1'b0;
      rst     <= 1'b0;
      iso     <= 1'b0;
      cds     <= 1'b0;
      fb      <= 1'b0;
      intg    <= 1'b0;
      cmp     <= 1'b0;
    end else begin
      tick <= next_tick;
      clr  <= 1'b0;

      // first decision ends with the first cmp
      if (cmp && tick == 4'(TICKS - 1)) decided <= 1'b1;

      dump <= next_tick == 4'd0;
      rst  <= next_tick <= 4'd1;
      iso  <= next_tick >= 4'd1 && next_tick <= 4'd7;
      cds  <= next_tick >= 4'd3 && next_tick <= 4'd6;
      fb   <= next_tick >= 4'd8 && decided;
      intg <= next_tick >= 4'd7 && next_tick <= 4'd13;
      cmp  <= next_tick >= 4'd14;
    end
  end

  assign out_vec = {clr, cmp, intg, fb, cds, iso, rst, dump};

endmodule
