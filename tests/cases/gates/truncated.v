module toy (clk, en, data, out, done);
  input clk;
  input en;
  sg13g2_inv_1 _1_ (.A(clk), .Y(
