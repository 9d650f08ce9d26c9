`timescale 1ns / 1ps

module ctrl_reset_tb;

  localparam int PERIODS = 80;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       q;
  logic       mode;
  logic [7:0] word = 8'hB4;
  wire        smp, latr, azr, wake, dout;

  farwake_ctrl dut (
      .clk  (clk),
      .rst_n(rst_n),
      .q    (q),
      .mode (mode),
      .word (word),
      .smp  (smp),
      .latr (latr),
      .azr  (azr),
      .wake (wake),
      .dout (dout)
  );

  always #125 clk = ~clk;

  int unknown_outputs = 0;
  int checks = 0;
  int seed = 11;

  task automatic check(string when);
    checks++;
    if ((^{smp, latr, azr, wake, dout}) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 10)
        $display("unknown output %s at %0.1f ns: smp %b latr %b azr %b wake %b dout %b",
                 when, $realtime, smp, latr, azr, wake, dout);
    end
  endtask

  // q is unknown until the first strobe, as a slicer's latch is at power-up
  task automatic run_sequence(bit start_mode, bit change);
    string label = $sformatf("with mode %0d%s", start_mode, change ? " and a change" : "");
    q = 1'bx;
    mode = start_mode;
    #1 rst_n = 1'b0;
    #1 check({"in reset ", label});
    repeat (3) @(posedge clk);
    #1 check({"in reset, clock running, ", label});
    #40 rst_n = 1'b1;

    // random decisions, then reset again in mid-record
    for (int period = 0; period < PERIODS; period++) begin
      @(negedge clk);
      #20 q = $urandom(seed) % 2;
      seed++;
      @(posedge clk);
      #1 check({"running ", label});
      if (change && period == PERIODS / 4) #70 mode = !start_mode;
      if (period == PERIODS / 2) begin
        #30 rst_n = 1'b0;
        #1 check({"reset in mid-record ", label});
        #60 rst_n = 1'b1;
      end
    end
  endtask

  initial begin
    run_sequence(1'b0, 1'b0);
    run_sequence(1'b1, 1'b0);
    run_sequence(1'b0, 1'b1);
    run_sequence(1'b1, 1'b1);

    $display("checks = %0d", checks);
    // the count is the bench's figure, so the run itself ends normally
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
