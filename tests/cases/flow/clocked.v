// -----------------------------------------------------------------------------
// clocked.v    one inverter on a clock port, a test case
// -----------------------------------------------------------------------------

module clocked (clk, y);
  input  clk;
  output y;
  ad_inv_1 u0 (.A(clk), .Y(y));
endmodule
