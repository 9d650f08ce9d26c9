/* small Yosys-style netlist for the SPICE view */

module tiny(clk, d, rst_n, bus, y, q, z);
  input clk;
  wire clk;
  input d;
  wire d;
  input rst_n;
  wire rst_n;
  input [1:0] bus;
  wire [1:0] bus;
  output y;
  wire y;
  output q;
  wire q;
  output z;
  wire z;
  wire \inner[0] ;
  wire _1_;
  sg13g2_a21o_1 _2_ (
    .B1(bus[0]),
    .A2(d),
    .X(\inner[0] ),
    .A1(bus[1])
  );
  sg13g2_dfrbp_1 _3_ (
    .RESET_B(rst_n),
    .D(\inner[0] ),
    .Q(q),
    .Q_N(),
    .CLK(clk)
  );
  sg13g2_tiehi _4_ (
    .L_HI(_1_)
  );
  sg13g2_nand3_1 _5_ (
    .C(d),
    .Y(y),
    .A(_1_),
    .B(q)
  );
  sg13g2_inv_1 _7_ (
    .Y(z),
    .A(d)
  );
endmodule
