`timescale 1ns / 1ps

// d_cosim maps the first element of each XSPICE vector to the most significant bit
module farwake_ctrl_cosim (
    input  logic [11:0] inputs,
    output logic [4:0]  outputs
);

  logic clk, rst_n, q, mode;
  logic [7:0] word;

  assign {clk, rst_n, q, mode, word} = inputs;

  farwake_ctrl ctrl (
      .clk  (clk),
      .rst_n(rst_n),
      .q    (q),
      .mode (mode),
      .word (word),
      .smp  (outputs[4]),
      .latr (outputs[3]),
      .azr  (outputs[2]),
      .wake (outputs[1]),
      .dout (outputs[0])
  );

endmodule
