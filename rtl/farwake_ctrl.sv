`timescale 1ns / 1ps

module farwake_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       q,
    input  logic       mode,
    input  logic [7:0] word,
    output logic       smp,
    output logic       latr,
    output logic       azr,
    output logic       wake,
    output logic       dout
);

  // reset release
  logic run_meta, run;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run_meta <= 1'b0;
      run      <= 1'b0;
    end else begin
      run_meta <= 1'b1;
      run      <= run_meta;
    end

  // phase flops
  logic rise_toggle, fall_copy, rise_copy;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rise_toggle <= 1'b0;
      rise_copy   <= 1'b0;
    end else begin
      if (run) rise_toggle <= ~rise_toggle;
      rise_copy <= fall_copy;
    end

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) fall_copy <= 1'b0;
    else fall_copy <= rise_toggle;

  // Each phase request is the XOR of two flops clocked on opposite edges, so exactly one input
  // moves at any clock edge and the output cannot glitch. The synthesis script stops if a
  // request is mapped to anything but one XOR-type cell or its inverter.
  assign smp  = rise_toggle ^ fall_copy;
  assign azr  = ~(rise_toggle ^ fall_copy);
  assign latr = fall_copy ^ rise_copy;

  // mode synchroniser
  // A change of MODE restarts the decision count rather than clearing the window, because the
  // gate then keeps every older decision out of a match. The flops reset to the 8-bit mode, so
  // MODE held high counts as a change just after reset release, which delays the gate by one
  // decision at most.
  logic mode_meta, mode_sync, window_mode, mode_change;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode_meta   <= 1'b0;
      mode_sync   <= 1'b0;
      window_mode <= 1'b0;
    end else begin
      mode_meta   <= mode;
      mode_sync   <= mode_meta;
      window_mode <= mode_sync;
    end

  assign mode_change = mode_sync ^ window_mode;

  // decision register and window
  // latr is high just before a rising edge only once a latch strobe has followed an smp phase.
  // The window shifts at every rising edge without an enable, and gating q with take lets
  // only zeros in before the first decision, which leaves it as reset cleared it.
  logic        take, full, ready;
  logic [63:0] window, window_next;
  logic [6:0]  count, count_next;

  assign take        = latr;
  assign window_next = {window[62:0], q & take};
  assign full        = window_mode ? count[6] : count[5];
  assign count_next  = mode_change ? '0 : (take && !full ? count + 7'd1 : count);
  assign ready       = window_mode ? count_next[6] : count_next[5];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      window <= '0;
      count  <= '0;
    end else begin
      window <= window_next;
      count  <= count_next;
    end

  assign dout = window[0];

  // group votes
  logic [15:0] votes;

  always_comb
    for (int group = 0; group < 16; group++)
      votes[group] = window_next[4 * group] & window_next[4 * group + 1];

  // correlator
  // A Manchester bit matches only as its first chip followed by the complement, so a (1, 1)
  // or (0, 0) pair from a constant carrier or a stuck slicer never matches.
  logic [15:0] chips;
  logic        match;

  always_comb
    for (int bit_index = 0; bit_index < 8; bit_index++)
      chips[2 * bit_index +: 2] = {word[bit_index], ~word[bit_index]};

  assign match = window_mode ? votes == chips : votes[7:0] == word;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) wake <= 1'b0;
    else if (take && ready && match) wake <= 1'b1;

endmodule
