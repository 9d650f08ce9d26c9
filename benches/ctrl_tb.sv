`timescale 1ns / 1ps

module ctrl_tb;

  localparam int RANDOM_RECORDS = 300;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       q = 1'b1;
  logic       mode = 1'b0;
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

  int failures = 0;
  int seed = 7;

  function automatic void fail(string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0.2f ns: %s", $realtime, what);
  endfunction

  // slicer stand-in
  // A decision is taken at the end of every smp phase. q is unknown for 20 ns after the
  // falling edge, so a controller that samples it early reads x and fails the model check.
  bit decisions[$];
  bit pending;
  bit pending_valid = 1'b0;

  always @(negedge clk)
    if (rst_n === 1'b1 && smp === 1'b1) begin
      pending = decisions.size() != 0 ? decisions.pop_front() : 1'b0;
      pending_valid = 1'b1;
      q = 1'bx;
      #20 q = pending;
    end

  // reference model
  bit model_samples[$];
  bit model_dout = 1'b0;
  bit model_wake = 1'b0;
  bit model_mode = 1'b0;
  bit mode_seen[2] = '{1'b0, 1'b0};
  int model_count = 0;

  // samples are counted from the oldest of the window, so group 0 is the first bit or chip sent
  function automatic bit group_vote(int group, int length);
    int oldest = length - 1 - 4 * group;
    return model_samples[oldest-2] & model_samples[oldest-3];
  endfunction

  function automatic bit window_matches(logic [7:0] pattern);
    for (int bit_index = 0; bit_index < 8; bit_index++)
      if (group_vote(bit_index, 32) != pattern[7-bit_index]) return 1'b0;
    return 1'b1;
  endfunction

  function automatic bit manchester_matches(logic [7:0] pattern);
    bit first, second;
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      first  = group_vote(2 * bit_index, 64);
      second = group_vote(2 * bit_index + 1, 64);
      if (first == second || first != pattern[7-bit_index]) return 1'b0;
    end
    return 1'b1;
  endfunction

  always @(negedge rst_n) begin
    model_samples.delete();
    model_dout    = 1'b0;
    model_wake    = 1'b0;
    model_mode    = 1'b0;
    mode_seen     = '{1'b0, 1'b0};
    model_count   = 0;
    pending_valid = 1'b0;
  end

  // MODE passes two flops, so a change at the pin reaches the window at the third rising edge
  // and restarts the count there, without the decision taken at that edge.
  always @(posedge clk)
    if (rst_n === 1'b1) begin
      bit change;
      change       = mode_seen[1] != model_mode;
      model_mode   = mode_seen[1];
      mode_seen[1] = mode_seen[0];
      mode_seen[0] = mode;
      if (change) model_count = 0;

      if (pending_valid) begin
        pending_valid = 1'b0;
        model_samples.push_front(pending);
        if (model_samples.size() > 64) void'(model_samples.pop_back());
        model_dout = pending;
        if (!change) model_count++;
        if (model_mode ? model_count >= 64 && manchester_matches(word)
                       : model_count >= 32 && window_matches(word))
          model_wake = 1'b1;
      end
    end

  always @(posedge clk) begin
    #1;
    if (rst_n === 1'b1) begin
      if (dout !== model_dout) fail($sformatf("dout %b, model %b", dout, model_dout));
      if (wake !== model_wake) fail($sformatf("wake %b, model %b", wake, model_wake));
    end
  end

  // phase requests
  task automatic check_quiet(string when);
    if (smp !== 1'b0 || latr !== 1'b0 || azr !== 1'b1 || wake !== 1'b0 || dout !== 1'b0)
      fail($sformatf("%s: smp %b latr %b azr %b wake %b dout %b", when, smp, latr, azr, wake, dout));
  endtask

  bit started = 1'b0;
  int rises_since_release = 0;

  always @(posedge rst_n) begin
    started = 1'b0;
    rises_since_release = 0;
  end

  always @(negedge rst_n) begin
    #0.1;
    check_quiet("reset asserted");
  end

  always @(clk) begin
    #1;
    if (rst_n !== 1'b1) check_quiet("in reset");
    else begin
      if (clk) rises_since_release++;
      if (!started && smp === 1'b1) started = 1'b1;
      if (started) begin
        if (smp !== clk || latr !== !clk || azr !== !clk)
          fail($sformatf("clk %b: smp %b latr %b azr %b", clk, smp, latr, azr));
      end else begin
        if (smp !== 1'b0 || latr !== 1'b0 || azr !== 1'b1)
          fail($sformatf("before the first smp: smp %b latr %b azr %b", smp, latr, azr));
        if (rises_since_release > 3) fail("no smp within three clock periods of reset release");
      end
    end
  end

  // Every phase change must fall on a clock edge, once.
  realtime last_clock_edge = -1.0;
  realtime last_change[3] = '{-1.0, -1.0, -1.0};

  always @(clk) last_clock_edge = $realtime;

  function automatic void check_edge(int index, string name);
    if (rst_n !== 1'b1) return;
    if ($realtime != last_clock_edge) fail($sformatf("%s moved between clock edges", name));
    if ($realtime == last_change[index]) fail($sformatf("%s glitched", name));
    last_change[index] = $realtime;
  endfunction

  always @(smp) check_edge(0, "smp");
  always @(latr) check_edge(1, "latr");
  always @(azr) check_edge(2, "azr");

  always @(negedge wake) if (rst_n === 1'b1) fail("wake fell without reset");

  // record helpers
  task automatic start_record(logic [7:0] pattern, bit stale, real reset_ns, bit coding = 1'b0);
    rst_n = 1'b0;
    mode  = coding;
    word  = pattern;
    q     = stale;
    decisions.delete();
    #(reset_ns);
    rst_n = 1'b1;
  endtask

  task automatic push_zeros(int count);
    repeat (count) decisions.push_back(1'b0);
  endtask

  task automatic push_ones(int count);
    repeat (count) decisions.push_back(1'b1);
  endtask

  task automatic push_word(logic [7:0] pattern);
    for (int bit_index = 7; bit_index >= 0; bit_index--)
      repeat (4) decisions.push_back(pattern[bit_index]);
  endtask

  function automatic bit [15:0] manchester(logic [7:0] pattern);
    for (int bit_index = 0; bit_index < 8; bit_index++)
      manchester[2*bit_index+:2] = {pattern[bit_index], !pattern[bit_index]};
  endfunction

  // chip 15 is sent first
  task automatic push_chips(bit [15:0] chips);
    for (int chip = 15; chip >= 0; chip--)
      repeat (4) decisions.push_back(chips[chip]);
  endtask

  task automatic push_manchester(logic [7:0] pattern);
    push_chips(manchester(pattern));
  endtask

  // the first decision of each chip still reads the chip before, as after a slow detector edge
  task automatic push_manchester_late(logic [7:0] pattern);
    bit [15:0] chips = manchester(pattern);
    bit previous = 1'b0;
    for (int chip = 15; chip >= 0; chip--) begin
      decisions.push_back(previous);
      repeat (3) decisions.push_back(chips[chip]);
      previous = chips[chip];
    end
  endtask

  // MODE moves between clock edges once the slicer has this many decisions left
  task automatic change_mode(bit value, int left);
    while (decisions.size() > left) @(negedge clk);
    #60.37;
    mode = value;
  endtask

  // Returns just after the rising edge that registers the last queued decision.
  task automatic drain();
    int periods = decisions.size() + 40;
    while (decisions.size() != 0 && periods > 0) begin
      @(negedge clk);
      #1;
      periods--;
    end
    if (decisions.size() != 0) fail("decisions were not taken");
    @(posedge clk);
    #2;
  endtask

  task automatic expect_wake(bit expected, string record);
    if (wake !== expected) fail($sformatf("%s: wake %b, expected %b", record, wake, expected));
  endtask

  function automatic int draw(int low, int high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  task automatic pulse_reset(real delay_ns, real width_ns);
    #(delay_ns);
    rst_n = 1'b0;
    #(width_ns);
    rst_n = 1'b1;
  endtask

  // records
  int random_wakes = 0;
  int manchester_wakes = 0;
  int records = 0;
  bit zeros_wake_ones, ones_wake_zeros;
  logic [7:0] stuck_words[3] = '{8'h00, 8'hFF, 8'hB4};

  initial begin
    // word at each sample phase
    for (int phase = 0; phase < 4; phase++) begin
      start_record(8'hB4, 1'b1, 300.37);
      push_zeros(8 + phase);
      push_word(8'hB4);
      push_zeros(8);
      drain();
      expect_wake(1'b1, $sformatf("word at phase %0d", phase));
      records++;
    end

    // lead-in zeros alone
    start_record(8'hB4, 1'b1, 410.37);
    push_zeros(120);
    drain();
    expect_wake(1'b0, "zeros");
    records++;

    // near misses
    start_record(8'hB4, 1'b0, 300.37);
    push_zeros(9);
    push_word(8'hB5);
    push_zeros(8);
    drain();
    expect_wake(1'b0, "near miss 0xB5");
    records++;

    start_record(8'hB4, 1'b0, 300.37);
    push_zeros(10);
    push_word(8'h34);
    push_zeros(8);
    drain();
    expect_wake(1'b0, "near miss 0x34");
    records++;

    // 32-sample gate: an all-zero word matches the cleared window
    start_record(8'h00, 1'b1, 300.37);
    push_zeros(31);
    drain();
    expect_wake(1'b0, "31 samples");
    push_zeros(1);
    drain();
    expect_wake(1'b1, "32 samples");
    records++;

    // reset in the middle of a word
    start_record(8'hB4, 1'b0, 300.37);
    push_zeros(8);
    push_word(8'hB4);
    repeat (12) void'(decisions.pop_back());
    drain();
    pulse_reset(40.37, 200.0);
    repeat (4) decisions.push_back(1'b1);
    push_zeros(16);
    drain();
    expect_wake(1'b0, "second half after reset");
    push_word(8'hB4);
    push_zeros(4);
    drain();
    expect_wake(1'b1, "whole word after reset");
    records++;

    // short reset between clock edges
    pulse_reset(30.37, 5.0);
    push_zeros(40);
    drain();
    expect_wake(1'b0, "after a short reset");
    records++;

    // random records
    for (int record = 0; record < RANDOM_RECORDS; record++) begin
      logic [7:0] pattern;
      logic [7:0] sent;
      int kind;
      pattern = draw(0, 3) == 0 ? 8'hB4 : 8'($random(seed));
      start_record(pattern, 1'($random(seed)), real'(draw(5, 600)) + 0.37);
      kind = draw(0, 3);
      case (kind)
        0: begin
          push_zeros(draw(0, 40));
          for (int bit_index = 7; bit_index >= 0; bit_index--)
            repeat (4) decisions.push_back(draw(0, 19) == 0 ? !pattern[bit_index] : pattern[bit_index]);
          push_zeros(draw(0, 20));
        end
        1: repeat (draw(40, 120)) decisions.push_back(1'($random(seed)));
        2: begin
          sent = pattern ^ (8'd1 << draw(0, 7));
          push_zeros(draw(0, 40));
          push_word(sent);
          push_zeros(draw(0, 20));
        end
        default: repeat (draw(30, 60)) decisions.push_back(1'b1);
      endcase
      if (draw(0, 3) == 0)
        fork
          pulse_reset(real'(draw(1, 250 * decisions.size())) + 0.37, real'(draw(1, 400)));
          drain();
        join
      drain();
      #500;
      if (wake === 1'b1) random_wakes++;
      records++;
    end

    // Manchester word at each sample phase
    for (int phase = 0; phase < 4; phase++) begin
      start_record(8'hB4, 1'b1, 300.37, 1'b1);
      push_zeros(8 + phase);
      push_manchester(8'hB4);
      push_zeros(8);
      drain();
      expect_wake(1'b1, $sformatf("Manchester word at phase %0d", phase));
      records++;

      start_record(8'h4B, 1'b0, 410.37, 1'b1);
      push_zeros(9 + phase);
      push_manchester_late(8'h4B);
      push_zeros(8);
      drain();
      expect_wake(1'b1, $sformatf("Manchester word with late chip edges at phase %0d", phase));
      records++;
    end

    // constant carrier against 0xFF
    start_record(8'hFF, 1'b0, 300.37);
    push_zeros(4);
    push_ones(60);
    drain();
    expect_wake(1'b1, "carrier in the 8-bit mode");
    records++;

    start_record(8'hFF, 1'b0, 300.37, 1'b1);
    push_zeros(4);
    push_ones(200);
    drain();
    expect_wake(1'b0, "carrier in Manchester mode");
    records++;

    // stuck slicer in Manchester mode
    foreach (stuck_words[index])
      for (int level = 0; level < 2; level++) begin
        start_record(stuck_words[index], 1'(level), 300.37, 1'b1);
        repeat (200) decisions.push_back(1'(level));
        drain();
        expect_wake(1'b0, $sformatf("decisions stuck at %0d, word 0x%02h", level, stuck_words[index]));
        records++;
      end

    // each coding in the other mode
    start_record(8'hB4, 1'b0, 300.37);
    push_zeros(8);
    push_manchester(8'hB4);
    push_zeros(8);
    drain();
    expect_wake(1'b0, "Manchester word in the 8-bit mode");
    records++;

    start_record(8'hB4, 1'b0, 300.37, 1'b1);
    push_zeros(8);
    push_word(8'hB4);
    push_zeros(8);
    drain();
    expect_wake(1'b0, "8-bit word in Manchester mode");
    records++;

    // 64-decision gate: the word already matches one sample early
    start_record(8'hB4, 1'b1, 300.37, 1'b1);
    push_manchester(8'hB4);
    void'(decisions.pop_back());
    drain();
    expect_wake(1'b0, "63 decisions");
    decisions.push_back(1'b1);
    drain();
    expect_wake(1'b1, "64 decisions");
    records++;

    // the cleared window would stand in for the first chip of 0x34
    start_record(8'h34, 1'b1, 300.37, 1'b1);
    push_manchester(8'h34);
    repeat (4) void'(decisions.pop_front());
    push_zeros(8);
    drain();
    expect_wake(1'b0, "first chip missing");
    records++;

    // mode changes in the middle of a word
    start_record(8'hB4, 1'b0, 300.37);
    push_zeros(80);
    push_manchester(8'hB4);
    push_zeros(8);
    fork
      change_mode(1'b1, 48);
      drain();
    join
    expect_wake(1'b0, "Manchester word across the change from the 8-bit mode");
    push_zeros(8);
    push_manchester(8'hB4);
    push_zeros(8);
    drain();
    expect_wake(1'b1, "Manchester word after the change");
    records++;

    start_record(8'hB4, 1'b0, 300.37, 1'b1);
    push_zeros(80);
    push_word(8'hB4);
    push_zeros(8);
    fork
      change_mode(1'b0, 24);
      drain();
    join
    expect_wake(1'b0, "8-bit word across the change from Manchester mode");
    push_zeros(8);
    push_word(8'hB4);
    push_zeros(8);
    drain();
    expect_wake(1'b1, "8-bit word after the change");
    records++;

    // a change restarts the 32-decision gate, which an all-zero word shows
    start_record(8'h00, 1'b0, 300.37, 1'b1);
    push_zeros(40);
    drain();
    change_mode(1'b0, 0);
    push_zeros(20);
    drain();
    expect_wake(1'b0, "20 decisions after the change");
    push_zeros(20);
    drain();
    expect_wake(1'b1, "40 decisions after the change");
    records++;

    // wake stays high across a change
    start_record(8'hB4, 1'b0, 300.37);
    push_zeros(8);
    push_word(8'hB4);
    push_zeros(8);
    drain();
    change_mode(1'b1, 0);
    push_zeros(80);
    drain();
    expect_wake(1'b1, "wake after the change");
    records++;

    // 0x00 and 0xFF are one chip apart
    start_record(8'hFF, 1'b0, 300.37, 1'b1);
    push_zeros(8);
    push_manchester(8'h00);
    push_zeros(8);
    drain();
    zeros_wake_ones = wake;
    records++;

    start_record(8'h00, 1'b0, 300.37, 1'b1);
    push_zeros(8);
    push_manchester(8'hFF);
    push_zeros(8);
    drain();
    ones_wake_zeros = wake;
    records++;

    // random Manchester records
    for (int record = 0; record < RANDOM_RECORDS; record++) begin
      logic [7:0] pattern;
      bit [15:0]  chips;
      int kind;
      bit change;
      pattern = draw(0, 3) == 0 ? 8'hB4 : 8'($random(seed));
      start_record(pattern, 1'($random(seed)), real'(draw(5, 600)) + 0.37, 1'b1);
      kind = draw(0, 4);
      change = 1'b0;
      case (kind)
        0: begin
          push_zeros(draw(0, 40));
          chips = manchester(pattern);
          for (int chip = 15; chip >= 0; chip--)
            repeat (4) decisions.push_back(draw(0, 19) == 0 ? !chips[chip] : chips[chip]);
          push_zeros(draw(0, 20));
        end
        1: repeat (draw(70, 200)) decisions.push_back(1'($random(seed)));
        2: begin
          push_zeros(draw(0, 40));
          push_chips(manchester(pattern) ^ (16'd1 << draw(0, 15)));
          push_zeros(draw(0, 20));
        end
        3: begin
          push_zeros(draw(0, 40));
          push_manchester(pattern ^ (8'd1 << draw(0, 7)));
          push_zeros(draw(0, 20));
        end
        default: begin
          push_zeros(draw(0, 80));
          if (draw(0, 1) == 0) push_manchester(pattern);
          else push_word(pattern);
          push_zeros(draw(0, 20));
          change = 1'b1;
        end
      endcase
      fork
        if (change) change_mode(1'b0, draw(0, decisions.size()));
        if (draw(0, 3) == 0) pulse_reset(real'(draw(1, 250 * decisions.size())) + 0.37, real'(draw(1, 400)));
        drain();
      join
      drain();
      #500;
      if (wake === 1'b1) manchester_wakes++;
      records++;
    end

    $display("records = %0d", records);
    $display("random_wakes = %0d", random_wakes);
    $display("manchester_random_wakes = %0d", manchester_wakes);
    $display("manchester_00_wakes_ff = %0d", zeros_wake_ones);
    $display("manchester_ff_wakes_00 = %0d", ones_wake_zeros);
    // the failure count is the bench's figure, so the run itself ends normally
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
