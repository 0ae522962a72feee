`timescale 1ns/1ps

module sequencer_tb;
  logic [14:0] in_vec;
  logic [52:0] out_vec;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic decision = 1'b0;
  logic fb_en = 1'b1;
  int half;

  sequencer dut (.in_vec(in_vec), .out_vec(out_vec));
  assign in_vec = {4'b1010, 7'b0101100, fb_en, decision, rst_n, clk};

  always #15.625 clk = ~clk;

  // decisions 1 1 0 1 0 0, one a period, made while cmp is high
  initial begin
    #1000 rst_n = 1'b1;
    @(posedge clk);
    for (half = 0; half < 32 * 8; half++) begin
      #7.8125 $display("%0d %b", half, out_vec);
      #7.8125;
      if (half % 32 == 29) decision = half / 32 == 0 || half / 32 == 1 || half / 32 == 3;
    end
    $finish;
  end
endmodule
