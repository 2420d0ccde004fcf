// A register bank whose outputs cross the die through sw_bnd drivers.
module swarf_block (clk, rst_n, d, y);
  input clk;
  input rst_n;
  input [7:0] d;
  output [7:0] y;

  wire [7:0] q;

  // REGISTERS
  sg13g2_dfrbpq_1 bank_0 (.CLK(clk), .RESET_B(rst_n), .D(d[0]), .Q(q[0]));
  sg13g2_dfrbpq_1 bank_1 (.CLK(clk), .RESET_B(rst_n), .D(d[1]), .Q(q[1]));
  sg13g2_dfrbpq_1 bank_2 (.CLK(clk), .RESET_B(rst_n), .D(d[2]), .Q(q[2]));
  sg13g2_dfrbpq_1 bank_3 (.CLK(clk), .RESET_B(rst_n), .D(d[3]), .Q(q[3]));
  sg13g2_dfrbpq_1 bank_4 (.CLK(clk), .RESET_B(rst_n), .D(d[4]), .Q(q[4]));
  sg13g2_dfrbpq_1 bank_5 (.CLK(clk), .RESET_B(rst_n), .D(d[5]), .Q(q[5]));
  sg13g2_dfrbpq_1 bank_6 (.CLK(clk), .RESET_B(rst_n), .D(d[6]), .Q(q[6]));
  sg13g2_dfrbpq_1 bank_7 (.CLK(clk), .RESET_B(rst_n), .D(d[7]), .Q(q[7]));

  // DRIVERS
  sw_bnd_inv_x8 drive_0 (.A(q[0]), .Y(y[0]));
  sw_bnd_inv_x8 drive_1 (.A(q[1]), .Y(y[1]));
  sw_bnd_inv_x8 drive_2 (.A(q[2]), .Y(y[2]));
  sw_bnd_inv_x8 drive_3 (.A(q[3]), .Y(y[3]));
  sw_bnd_inv_x8 drive_4 (.A(q[4]), .Y(y[4]));
  sw_bnd_inv_x8 drive_5 (.A(q[5]), .Y(y[5]));
  sw_bnd_inv_x8 drive_6 (.A(q[6]), .Y(y[6]));
  sw_bnd_inv_x8 drive_7 (.A(q[7]), .Y(y[7]));
endmodule
