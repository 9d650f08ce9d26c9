* small write_spice netlist for the SPICE view

.SUBCKT tiny clk d rst_n bus.1 bus.0 y q z
X0 z d sg13g2_inv_1
X1 y _1_ q d sg13g2_nand3_1
X2 _1_ sg13g2_tiehi
sg13g2_inv_1 X5 (.A(d), .Y(z))
X3 q VSS clk inner_0_ rst_n sg13g2_dfrbp_1
X4 inner_0_ bus.1 d bus.0 sg13g2_a21o_1
.ENDS tiny

************************
* end of SPICE netlist *
************************

