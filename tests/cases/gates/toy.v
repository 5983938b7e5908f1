/* routed toy netlist */
module toy (clk, en, data, out, done);
  input clk;
  input en;
  input [1:0] data;
  output [1:0] out;
  output done;
  wire _0_;
  wire \held[0] ;

  sg13g2_dfrbpq_1 \state_reg[0]$_DFF_  (.CLK(clk), .D(data[0]), .Q(\held[0] ), .RESET_B(en));
  sg13g2_inv_1 _1_ (.A(\held[0] ), .Y(_0_));
  sg13g2_inv_1 _2_ (.A(data[1]), .Y(out[1]));
  sg13g2_dfrbpq_1 _3_ (.CLK(clk), .D(1'b1), .Q(), .RESET_B(en));
  sg13g2_fill_1 FILLER_0_0 ();
  assign out[0] = _0_;
  assign done = _0_;
endmodule
