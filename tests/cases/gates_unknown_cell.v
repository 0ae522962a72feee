module sequencer(in_vec, out_vec);
  input [1:0] in_vec;
  wire [1:0] in_vec;
  output [7:0] out_vec;
  wire [7:0] out_vec;
  wire _00_;
  sg13g2_nocell_1 _1_ (.A(in_vec[1]), .Y(_00_));
  sg13g2_dfrbpq_1 _q0_ (.CLK(in_vec[0]), .D(_00_), .Q(out_vec[0]), .RESET_B(in_vec[1]));
  sg13g2_dfrbpq_1 _q1_ (.CLK(in_vec[0]), .D(_00_), .Q(out_vec[1]), .RESET_B(in_vec[1]));
  sg13g2_dfrbpq_1 _q2_ (.CLK(in_vec[0]), .D(_00_), .Q(out_vec[2]), .RESET_B(in_vec[1]));
  sg13g2_dfrbpq_1 _q3_ (.CLK(in_vec[0]), .D(_00_), .Q(out_vec[3]), .RESET_B(in_vec[1]));
  sg13g2_dfrbpq_1 _q4_ (.CLK(in_vec[0]), .D(_00_), .Q(out_vec[4]), .RESET_B(in_vec[1]));
  sg13g2_dfrbpq_1 _q5_ (.CLK(in_vec[0]), .D(_00_), .Q(out_vec[5]), .RESET_B(in_vec[1]));
  sg13g2_dfrbpq_1 _q6_ (.CLK(in_vec[0]), .D(_00_), .Q(out_vec[6]), .RESET_B(in_vec[1]));
  sg13g2_dfrbpq_1 _q7_ (.CLK(in_vec[0]), .D(_00_), .Q(out_vec[7]), .RESET_B(in_vec[1]));
endmodule
