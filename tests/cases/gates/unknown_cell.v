module toy (clk, en, data, out, done);
  input clk;
  input en;
  input [1:0] data;
  output [1:0] out;
  output done;
  sg13g2_nand9_1 _1_ (.A(clk), .Y(done));
  assign out[0] = data[0];
  assign out[1] = data[1];
endmodule
