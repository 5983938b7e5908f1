module toy (clk, data, out, done);
  input clk;
  input [1:0] data;
  output [1:0] out;
  output done;
  sg13g2_inv_1 _1_ (.A(clk), .Y(done));
endmodule
