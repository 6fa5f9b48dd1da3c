// Reset, wake and slot tests of the sequencer against a reference model
`timescale 1ns / 1ps

module sequencer_tb;

  localparam realtime PERIOD = 40.0;
  localparam int      WAKE = 100;
  // wake_n rises WAKE edges after the second edge after PD falls, and the slots wait two more
  localparam int      WAKE_EDGE = 2 + WAKE;
  localparam int      RELEASE_EDGE = WAKE_EDGE + 2;

  // PD starts high through its initialiser, which gives the flops no edge at t = 0
  logic       clk = 1'b0;
  logic       clock_on = 1'b1;
  logic       pd = 1'b1;
  logic [2:0] code = 3'd3;
  logic [7:0] wr_sel;
  logic [7:0] rd_sel;
  logic       run;
  logic       wake_n;

  sequencer dut (
    .clk    (clk),
    .pd     (pd),
    .code   (code),
    .wr_sel (wr_sel),
    .rd_sel (rd_sel),
    .run    (run),
    .wake_n (wake_n)
  );

  int errors = 0;
  int unknowns = 0;

  task automatic fail(input string message);
    errors++;
    if (errors <= 20)
      $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // Clock
  // Rising edges come at 20 + 40k ns. Clearing clock_on stops the clock low.
  always begin
    #(PERIOD / 2);
    clk = clock_on ? ~clk : 1'b0;
  end

  // Reference model
  // edges counts rising clk edges since PD last fell. wake_n rises at edge 102, the release edge
  // is edge 104, slot m starts at edge m + 105, and each frame reads with the code taken at the
  // edge before its slot 0. A cell is read only while fresh: the last slot's read clears its bit,
  // then the last slot's write sets its own.
  int         edges = 0;
  int         slot_number;
  int         pointer;
  logic [2:0] model_code = '0;
  logic [7:0] model_fresh = '0;
  realtime    last_edge = -1.0;
  logic [7:0] expect_wr = '0;
  logic [7:0] expect_rd = '0;
  logic       expect_run;
  logic       expect_wake_n;

  always @(posedge pd) edges = 0;

  always @(posedge clk) begin
    last_edge = $realtime;
    if (pd) begin
      edges = 0;
    end else begin
      edges++;
      if (edges == RELEASE_EDGE)
        model_code = code;
    end

    slot_number = edges - RELEASE_EDGE - 1;
    if (slot_number >= 0)
      model_fresh = (model_fresh & ~expect_rd) | expect_wr;
    else
      model_fresh = '0;

    expect_run    = edges >= RELEASE_EDGE;
    expect_wake_n = edges >= WAKE_EDGE;
    expect_wr     = '0;
    expect_rd     = '0;
    if (slot_number >= 0) begin
      expect_wr = 8'b1 << (slot_number % 8);
      pointer = ((slot_number - model_code - 1) % 8 + 8) % 8;
      if (model_fresh[pointer])
        expect_rd = 8'b1 << pointer;
      if (slot_number % 8 == 7)
        model_code = code;
    end

    #1;
    if (wr_sel !== expect_wr || rd_sel !== expect_rd || run !== expect_run
        || wake_n !== expect_wake_n)
      fail($sformatf("edge %0d: wr_sel %b rd_sel %b run %b wake_n %b, model %b %b %b %b",
                     edges, wr_sel, rd_sel, run, wake_n,
                     expect_wr, expect_rd, expect_run, expect_wake_n));
  end

  // Re-read monitor
  // Apart from the model, a cell that the outputs read must have been written in an earlier
  // slot since the outputs last read it.
  logic [7:0] seen_written = '0;
  logic [7:0] seen_write = '0;
  logic [7:0] seen_read = '0;
  int         rereads = 0;

  always @(posedge clk) begin
    #1;
    if (pd || !run) begin
      seen_written = '0;
    end else begin
      seen_written = (seen_written & ~seen_read) | seen_write;
      if ((rd_sel & ~seen_written) != '0) begin
        rereads++;
        fail($sformatf("edge %0d: rd_sel %b reads a cell not written since its last read",
                       edges, rd_sel));
      end
    end
    seen_write = wr_sel;
    seen_read = rd_sel;
  end

  // Unknown and stray-change monitor
  // Every output change is checked, and a strobe every 0.1 ns, off the stimulus grid, catches
  // an output that sits at x or z without changing.
  function automatic logic outputs_unknown();
    return ^{wr_sel, rd_sel, run, wake_n} === 1'bx;
  endfunction

  // The selects of a slot change on the falling edge half a period ahead of it, and run and
  // wake_n on rising edges, so the checks 1 ns after each rising edge see every select value.
  realtime last_fall = -1.0;

  always @(negedge clk) last_fall = $realtime;

  always @(wr_sel or rd_sel or run or wake_n) begin
    if (outputs_unknown()) begin
      unknowns++;
      fail($sformatf("unknown output: wr_sel %b rd_sel %b run %b wake_n %b",
                     wr_sel, rd_sel, run, wake_n));
    end
  end

  always @(wr_sel or rd_sel) begin
    if (!pd && $realtime != last_fall)
      fail("select changed away from a falling clk edge");
  end

  always @(run or wake_n) begin
    if (!pd && $realtime != last_edge)
      fail("run or wake_n changed away from a rising clk edge");
  end

  initial begin
    #0.001;
    forever begin
      if (outputs_unknown()) begin
        unknowns++;
        fail("unknown output at the strobe");
      end
      #0.1;
    end
  end

  // Helpers
  task automatic expect_reset(input string where);
    if (wr_sel !== '0 || rd_sel !== '0 || run !== 1'b0 || wake_n !== 1'b0)
      fail($sformatf("%s: outputs not in reset (wr_sel %b rd_sel %b run %b wake_n %b)",
                     where, wr_sel, rd_sel, run, wake_n));
  endtask

  // waits a quarter period past the next rising edge, away from every edge
  task automatic to_mid_cycle();
    @(posedge clk);
    #(PERIOD / 4);
  endtask

  task automatic power_down(input int cycles);
    to_mid_cycle();
    pd = 1'b1;
    #1 expect_reset("PD rise");
    repeat (cycles) @(posedge clk);
    #(PERIOD / 4);
  endtask

  // The wake_n rise must come exactly WAKE cycles after the second edge after PD falls. It is
  // timed against edges, the rising clk edges counted since PD fell.
  task automatic time_wake(input string where, input realtime fall_time);
    for (int k = 0; k < WAKE_EDGE + 10 && wake_n !== 1'b1; k++) begin
      @(posedge clk);
      #0.5;
    end
    if (wake_n !== 1'b1 || edges != WAKE_EDGE)
      fail($sformatf("%s: wake_n %b at edge %0d after PD fell, expected to rise at edge %0d",
                     where, wake_n, edges, WAKE_EDGE));
    else
      $display("%s: wake_n rose %0.1f ns after PD fell, %0d cycles after the second edge",
               where, last_edge - fall_time, WAKE);
  endtask

  task automatic release_and_time_wake(input string where);
    pd = 1'b0;
    time_wake(where, $realtime);
  endtask

  int passed_reset = 0;
  int failed_reset = 0;
  int passed_slots = 0;
  int failed_slots = 0;

  task automatic score(input string name, input int errors_before, input bit reset_group);
    bit ok;
    ok = errors == errors_before;
    $display("%s %s", ok ? "PASS" : "FAIL", name);
    if (reset_group) begin
      if (ok) passed_reset++; else failed_reset++;
    end else begin
      if (ok) passed_slots++; else failed_slots++;
    end
  endtask

  // Tests
  initial begin
    int mark;

    // 1: PD high from t = 0
    mark = errors;
    #0.5 expect_reset("t = 0.5 ns");
    repeat (4) @(posedge clk);
    #(PERIOD / 4);
    expect_reset("PD high, clock running");
    release_and_time_wake("power-up");
    repeat (20) @(posedge clk);
    score("outputs defined from t = 0 with PD high", mark, 1);

    // 2: clock stopped through power-down
    mark = errors;
    to_mid_cycle();
    pd = 1'b1;
    #1 expect_reset("PD rise before the clock stops");
    @(posedge clk);
    #1 clock_on = 1'b0;
    #1000 expect_reset("clock stopped, PD high");
    pd = 1'b0;
    #500 expect_reset("clock stopped, PD low");
    clock_on = 1'b1;
    time_wake("clock stopped in power-down", $realtime - 500);
    repeat (10) @(posedge clk);
    score("clock stopped through power-down", mark, 1);

    // 3: PD pulses shorter than a clock period, between edges and across an edge
    mark = errors;
    to_mid_cycle();
    pd = 1'b1;
    #2 expect_reset("10 ns PD pulse");
    #8 pd = 1'b0;
    repeat (30) @(posedge clk);
    #1 if (wake_n !== 1'b0) fail("wake_n high 30 edges after a PD pulse");
    @(posedge clk);
    #(PERIOD - 5);
    pd = 1'b1;
    #2 expect_reset("25 ns PD pulse across a rising edge");
    #23;
    release_and_time_wake("after a 25 ns PD pulse");
    score("PD pulse shorter than a clock period", mark, 1);

    // 4: wake_n polarity and length
    mark = errors;
    power_down(10);
    if (wake_n !== 1'b0) fail("wake_n not low in power-down");
    release_and_time_wake("wake window");
    repeat (50) begin
      @(posedge clk);
      #1 if (wake_n !== 1'b1) fail("wake_n not held high in operation");
    end
    score("wake_n low for 100 cycles after release, active low", mark, 1);

    // 5: read select at code 3
    mark = errors;
    power_down(3);
    code = 3'd3;
    pd = 1'b0;
    repeat (RELEASE_EDGE) @(posedge clk);
    for (int m = 0; m < 32; m++) begin
      @(posedge clk);
      #1;
      if (wr_sel !== 8'b1 << (m % 8))
        fail($sformatf("code 3, slot %0d: wr_sel %b", m, wr_sel));
      if (m < 4 && rd_sel !== '0)
        fail($sformatf("code 3, slot %0d: rd_sel %b before the first sample", m, rd_sel));
      if (m >= 4 && rd_sel !== 8'b1 << ((m - 4) % 8))
        fail($sformatf("code 3, slot %0d: rd_sel %b, expected cell %0d", m, rd_sel, (m - 4) % 8));
    end
    score("code 3 reads cell (m - 4) mod 8, none in slots 0 to 3", mark, 0);

    // 6: every code, checked by the model
    mark = errors;
    for (int value = 0; value < 8; value++) begin
      power_down(2);
      code = 3'(value);
      pd = 1'b0;
      repeat (RELEASE_EDGE + 24) @(posedge clk);
    end
    score("codes 0 to 7 against the model", mark, 0);

    // 7: code change within a frame takes effect at the next frame
    // Code 3 to 6 at slot 16: cells 1 to 3 were read at slots 13 to 15, so slots 16 to 18 are
    // silent, and slot 19 reads cell 4.
    mark = errors;
    power_down(2);
    code = 3'd3;
    pd = 1'b0;
    repeat (RELEASE_EDGE + 10 + 1) @(posedge clk);
    #(PERIOD / 4) code = 3'd6;
    repeat (5) @(posedge clk);
    #1 if (rd_sel !== 8'b1 << 3) fail($sformatf("slot 15 after a code change: rd_sel %b", rd_sel));
    for (int m = 16; m < 19; m++) begin
      @(posedge clk);
      #1 if (rd_sel !== '0) fail($sformatf("slot %0d after a code change: rd_sel %b", m, rd_sel));
    end
    @(posedge clk);
    #1 if (rd_sel !== 8'b1 << 4) fail($sformatf("slot 19 after a code change: rd_sel %b", rd_sel));
    repeat (16) @(posedge clk);
    #1;
    score("code change takes effect at the next frame", mark, 0);

    // 8: code increase 0 to 7 at a wrap
    // Cells 0 to 6 were read at slots 9 to 15 and are not rewritten before slots 16 to 22 would
    // read them again, so those slots are silent. Slot 23 reads cell 7, written at slot 15.
    mark = errors;
    power_down(2);
    code = 3'd0;
    pd = 1'b0;
    repeat (RELEASE_EDGE + 12 + 1) @(posedge clk);
    #(PERIOD / 4) code = 3'd7;
    repeat (3) @(posedge clk);
    #1 if (rd_sel !== 8'b1 << 6) fail($sformatf("code 0, slot 15: rd_sel %b", rd_sel));
    for (int m = 16; m < 23; m++) begin
      @(posedge clk);
      #1 if (rd_sel !== '0) fail($sformatf("code 0 to 7, slot %0d: rd_sel %b", m, rd_sel));
    end
    for (int m = 23; m < 40; m++) begin
      @(posedge clk);
      #1 if (rd_sel !== 8'b1 << (m % 8))
        fail($sformatf("code 7, slot %0d: rd_sel %b, expected cell %0d", m, rd_sel, m % 8));
    end
    score("code increase 0 to 7 reads no cell twice", mark, 0);

    // 9: code decrease 7 to 0 at a wrap
    // Slot 16 reads cell 7, written at slot 15 after slot 15's own read, and every slot after
    // it reads the cell written in the slot before.
    mark = errors;
    power_down(2);
    code = 3'd7;
    pd = 1'b0;
    repeat (RELEASE_EDGE + 12 + 1) @(posedge clk);
    #(PERIOD / 4) code = 3'd0;
    repeat (3) @(posedge clk);
    #1 if (rd_sel !== 8'b1 << 7) fail($sformatf("code 7, slot 15: rd_sel %b", rd_sel));
    for (int m = 16; m < 40; m++) begin
      @(posedge clk);
      #1 if (rd_sel !== 8'b1 << ((m + 7) % 8))
        fail($sformatf("code 7 to 0, slot %0d: rd_sel %b, expected cell %0d", m, rd_sel,
                       (m + 7) % 8));
    end
    score("code decrease 7 to 0 reads every slot", mark, 0);

    // 10: every code change at a wrap, against the model and the re-read monitor
    mark = errors;
    power_down(2);
    code = 3'd0;
    pd = 1'b0;
    repeat (RELEASE_EDGE + 4) @(posedge clk);
    for (int from = 0; from < 8; from++) begin
      for (int to = 0; to < 8; to++) begin
        #(PERIOD / 4) code = 3'(from);
        repeat (8) @(posedge clk);
        #(PERIOD / 4) code = 3'(to);
        repeat (8) @(posedge clk);
      end
    end
    score("code changes between every pair of codes", mark, 0);

    $display("sequencer reset tests: %0d passed, %0d failed", passed_reset, failed_reset);
    $display("sequencer slot tests: %0d passed, %0d failed", passed_slots, failed_slots);
    $display("re-read cells: %0d", rereads);
    $display("failures = %0d", errors);
    $display("unknown_outputs = %0d", unknowns);
    if (errors != 0)
      $fatal(1, "sequencer tests failed");
    $finish;
  end

endmodule
