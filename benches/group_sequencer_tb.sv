// Group sequencer tests against a reference model, with two groups chained through SDO
`timescale 1ns / 1ps

// Reference model
// Its state changes at the same rising edges as the design's. The shift register starts unknown
// and is cleared by the first rising edge under reset, because a reset that is already low at
// t = 0 gives the design's flops no edge, and sdo is only defined from then on.
module group_model #(
  parameter int WAKE = 100
) (
  input  logic clk,
  input  logic rst_n,
  input  logic pd,
  input  logic sdi,
  input  logic shift,
  input  logic load
);

  logic [35:0] shift_reg = 'x;
  logic [35:0] hold = '0;
  logic [35:0] code_reg = '0;
  logic [35:0] frame_codes = '0;
  logic        armed = 1'b0;
  logic        running = 1'b0;
  logic        waking = 1'b0;
  logic        latch = 1'bx;
  int          release_count = 0;
  int          wake_count = 0;
  int          slot = 0;
  logic [7:0]  fresh [9];
  int          read_cell [9];

  // expected outputs
  logic [7:0]      wr_sel;
  logic [8:0][7:0] rd_sel;
  logic            run;
  logic            wake_n;
  logic            sdo;

  task automatic update_outputs();
    bit active;
    active = rst_n === 1'b1 && pd === 1'b0 && running;
    run    = active;
    wr_sel = active && slot >= 0 ? 8'b1 << (slot % 8) : '0;
    for (int c = 0; c < 9; c++)
      rd_sel[c] = active && read_cell[c] >= 0 ? 8'b1 << read_cell[c] : '0;
    wake_n = pd === 1'b0 && !waking;
  endtask

  task automatic clear_slots();
    running       = 1'b0;
    release_count = 0;
    wake_count    = 0;
    slot          = 0;
    for (int c = 0; c < 9; c++) begin
      fresh[c]     = '0;
      read_cell[c] = -1;
    end
  endtask

  initial begin
    clear_slots();
    update_outputs();
  end

  // reset and power-down
  always @(rst_n or pd) begin
    if (rst_n !== 1'b1) begin
      if ($realtime > 0)
        shift_reg = '0;
      hold        = '0;
      code_reg    = '0;
      frame_codes = '0;
      armed       = 1'b0;
      waking      = 1'b0;
      clear_slots();
    end else if (pd) begin
      waking = 1'b1;
      clear_slots();
    end
    update_outputs();
  end

  // one slot
  task automatic next_slot(input logic [35:0] hold_before);
    int code;
    int index;

    slot++;
    if (slot % 8 == 0)
      frame_codes = code_reg;

    for (int c = 0; c < 9; c++) begin
      if (slot >= 1) begin
        if (read_cell[c] >= 0)
          fresh[c][read_cell[c]] = 1'b0;
        fresh[c][(slot - 1) % 8] = 1'b1;
      end
      code = frame_codes[4 * c +: 3];
      index = (slot - code - 1 + 8) % 8;
      read_cell[c] = !frame_codes[4 * c + 3] && fresh[c][index] ? index : -1;
    end

    if (slot % 8 == 7)
      code_reg = hold_before;
  endtask

  always @(posedge clk) begin
    logic [35:0] shift_before;
    logic [35:0] hold_before;
    logic        armed_before;

    if (rst_n !== 1'b1) begin
      shift_reg = '0;
    end else begin
      shift_before = shift_reg;
      hold_before  = hold;
      armed_before = armed;

      if (shift)
        shift_reg = {shift_reg[34:0], sdi};
      if (load) begin
        hold  = shift_before;
        armed = 1'b1;
      end

      if (!pd) begin
        if (running) begin
          next_slot(hold_before);
        end else if (armed_before && !waking) begin
          release_count++;
          if (release_count == 2) begin
            running  = 1'b1;
            slot     = -1;
            code_reg = hold_before;
          end
        end

        if (waking) begin
          wake_count++;
          if (wake_count == 2 + WAKE)
            waking = 1'b0;
        end
      end
    end
    update_outputs();
  end

  // lock-up latch, open while clk is low
  always @(clk or shift_reg) begin
    if (clk === 1'b0)
      latch = shift_reg[35];
    sdo = latch;
  end

endmodule


// Compares one design instance with its own model after every clock edge, watches for unknown or
// stray output changes, and checks that no cell is read twice without a write between.
module group_check #(
  parameter NAME = "A",
  parameter int WAKE = 100
) (
  input logic            clk,
  input logic            rst_n,
  input logic            pd,
  input logic            sdi,
  input logic            shift,
  input logic            load,
  input logic            sdo,
  input logic [7:0]      wr_sel,
  input logic [8:0][7:0] rd_sel,
  input logic            run,
  input logic            wake_n
);

  group_model #(.WAKE(WAKE)) model (
    .clk   (clk),
    .rst_n (rst_n),
    .pd    (pd),
    .sdi   (sdi),
    .shift (shift),
    .load  (load)
  );

  int      errors = 0;
  int      unknowns = 0;
  realtime last_rise = -1.0;
  realtime last_fall = -1.0;
  realtime last_control = 0.0;
  logic [7:0] written [9];

  task automatic fail(input string message);
    errors++;
    if (errors <= 20)
      $display("FAIL %s at %0.3f ns: %s", NAME, $realtime, message);
  endtask

  function automatic int cell_of(input logic [7:0] select);
    for (int k = 0; k < 8; k++)
      if (select == 8'b1 << k)
        return k;
    return -1;
  endfunction

  // against the model
  task automatic compare_sdo(input string where);
    if (model.sdo !== 1'bx && sdo !== model.sdo)
      fail($sformatf("sdo %b after the %s clk edge, model %b", sdo, where, model.sdo));
  endtask

  task automatic compare_slot();
    if (wr_sel !== model.wr_sel || run !== model.run || wake_n !== model.wake_n)
      fail($sformatf("wr_sel %b run %b wake_n %b, model %b %b %b (model slot %0d)",
                     wr_sel, run, wake_n, model.wr_sel, model.run, model.wake_n, model.slot));
    for (int c = 0; c < 9; c++)
      if (rd_sel[c] !== model.rd_sel[c])
        fail($sformatf("channel %0d rd_sel %b, model %b (model slot %0d)",
                       c + 1, rd_sel[c], model.rd_sel[c], model.slot));
    compare_sdo("rising");
  endtask

  // No cell is read twice without a write between. A read in a slot comes before that slot's own
  // write, which matters at code 7.
  task automatic check_reads();
    int index;
    if (rst_n !== 1'b1 || pd !== 1'b0) begin
      for (int c = 0; c < 9; c++)
        written[c] = '0;
      return;
    end
    for (int c = 0; c < 9; c++) begin
      if (rd_sel[c] === '0)
        continue;
      index = cell_of(rd_sel[c]);
      if (index < 0) begin
        fail($sformatf("channel %0d rd_sel %b is not one-hot", c + 1, rd_sel[c]));
      end else begin
        if (!written[c][index])
          fail($sformatf("channel %0d reads cell %0d with no write since its last read", c + 1, index));
        written[c][index] = 1'b0;
      end
    end
    index = cell_of(wr_sel);
    if (index >= 0)
      for (int c = 0; c < 9; c++)
        written[c][index] = 1'b1;
  endtask

  initial
    for (int c = 0; c < 9; c++)
      written[c] = '0;

  always @(posedge pd or negedge rst_n)
    for (int c = 0; c < 9; c++)
      written[c] = '0;

  always @(posedge clk) begin
    last_rise = $realtime;
    #1;
    compare_slot();
    check_reads();
  end

  always @(negedge clk) begin
    last_fall = $realtime;
    #1;
    compare_sdo("falling");
  end

  // Unknown and stray-change monitor
  // The change checks wait 1 ps so that a PD or RST_N change in the same time step has been
  // seen, whichever order the simulator runs them in.
  always @(rst_n or pd) last_control = $realtime;

  function automatic bit outputs_unknown();
    return ^{wr_sel, rd_sel, run, wake_n} === 1'bx || (model.sdo !== 1'bx && sdo !== 1'b0 && sdo !== 1'b1);
  endfunction

  task automatic count_unknown(input string where);
    unknowns++;
    fail($sformatf("unknown output %s: sdo %b wr_sel %b run %b wake_n %b rd_sel %b",
                   where, sdo, wr_sel, run, wake_n, rd_sel));
  endtask

  // A slot's selects change on the falling edge half a period ahead of it, run and wake_n on
  // rising edges, so the checks after each rising edge see every select value.
  task automatic judge_change(input realtime changed, input bit select);
    #0.001;
    if (outputs_unknown())
      count_unknown("after a change");
    else if (select && changed != last_fall && changed != last_control)
      fail("selects changed away from a falling clk edge");
    else if (!select && changed != last_rise && changed != last_control)
      fail("run or wake_n changed away from a rising clk edge");
  endtask

  task automatic judge_sdo(input realtime changed);
    #0.001;
    if (clk === 1'b1 && changed != last_control && model.sdo !== 1'bx)
      fail("sdo changed while clk was high");
  endtask

  always @(wr_sel or rd_sel)
    fork
      judge_change($realtime, 1'b1);
    join_none

  always @(run or wake_n)
    fork
      judge_change($realtime, 1'b0);
    join_none

  always @(sdo)
    fork
      judge_sdo($realtime);
    join_none

  initial begin
    #0.001;
    forever begin
      if (outputs_unknown())
        count_unknown("at the strobe");
      #0.1;
    end
  end

endmodule


module group_sequencer_tb;

  localparam realtime PERIOD = 40.0;
  localparam int      WAKE = 100;

  // Clocks
  // A's rising edges come at 21 + 40k ns. B's clock lags A's by skew_b, or leads it when
  // skew_b is negative.
  logic    master = 1'b0;
  logic    clk_a = 1'b0;
  logic    clk_b = 1'b0;
  realtime skew_b = 0.5;

  always #(PERIOD / 2) master = ~master;
  always @(master) clk_a <= #1.0 master;
  always @(master) clk_b <= #(1.0 + skew_b) master;

  // RST_N is low through its initialiser, so no flop sees a reset edge at t = 0
  logic rst_n = 1'b0;
  logic pd = 1'b0;
  logic sdi = 1'b0;
  logic shift = 1'b0;
  logic load = 1'b0;

  wire            sdo_a, sdo_b;
  wire [7:0]      wr_a, wr_b;
  wire [8:0][7:0] rd_a, rd_b;
  wire            run_a, run_b;
  wire            wake_n_a, wake_n_b;

  // Group A takes SDI from the bench and group B takes A's SDO
  group_sequencer #(.WAKE_CYCLES(WAKE)) dut_a (
    .clk    (clk_a),
    .rst_n  (rst_n),
    .pd     (pd),
    .sdi    (sdi),
    .shift  (shift),
    .load   (load),
    .sdo    (sdo_a),
    .wr_sel (wr_a),
    .rd_sel (rd_a),
    .run    (run_a),
    .wake_n (wake_n_a)
  );

  group_sequencer #(.WAKE_CYCLES(WAKE)) dut_b (
    .clk    (clk_b),
    .rst_n  (rst_n),
    .pd     (pd),
    .sdi    (sdo_a),
    .shift  (shift),
    .load   (load),
    .sdo    (sdo_b),
    .wr_sel (wr_b),
    .rd_sel (rd_b),
    .run    (run_b),
    .wake_n (wake_n_b)
  );

  group_check #(.NAME("A"), .WAKE(WAKE)) check_a (
    .clk    (clk_a),
    .rst_n  (rst_n),
    .pd     (pd),
    .sdi    (sdi),
    .shift  (shift),
    .load   (load),
    .sdo    (sdo_a),
    .wr_sel (wr_a),
    .rd_sel (rd_a),
    .run    (run_a),
    .wake_n (wake_n_a)
  );

  group_check #(.NAME("B"), .WAKE(WAKE)) check_b (
    .clk    (clk_b),
    .rst_n  (rst_n),
    .pd     (pd),
    .sdi    (sdo_a),
    .shift  (shift),
    .load   (load),
    .sdo    (sdo_b),
    .wr_sel (wr_b),
    .rd_sel (rd_b),
    .run    (run_b),
    .wake_n (wake_n_b)
  );

  int errors = 0;

  function automatic int failures();
    return errors + check_a.errors + check_b.errors;
  endfunction

  task automatic fail(input string message);
    errors++;
    if (errors <= 30)
      $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // Codes
  // A word is the shift register's content, channel c in bits [4c-1 : 4c-4] as {mute, code}.
  // pack("307516246", "-m-------") gives channels 1 to 9 those codes and mutes channel 2.
  function automatic logic [35:0] pack(input string codes, input string mutes);
    logic [35:0] word;
    word = '0;
    for (int c = 0; c < 9; c++) begin
      word[4 * c +: 3] = 3'(codes[c] - "0");
      word[4 * c + 3]  = mutes[c] == "m";
    end
    return word;
  endfunction

  localparam logic [35:0] ALL_MUTED = {9{4'b1000}};

  // Timeline
  // slot is the bench's own count of A's slots, which each case sets where it releases the
  // slots, and edges counts every rising edge of A.
  int slot = -100;
  int edges = 0;

  always @(posedge clk_a) begin
    slot++;
    edges++;
  end

  // every task below starts and ends a quarter period after a rising edge of A
  task automatic cycles(input int count);
    repeat (count) @(posedge clk_a);
    #(PERIOD / 4);
  endtask

  task automatic until_slot(input int target);
    while (slot < target)
      cycles(1);
  endtask

  task automatic until_slot_mod8(input int phase);
    while (slot % 8 != phase)
      cycles(1);
  endtask

  task automatic shift_in(input logic [35:0] word, input bit load_first = 1'b0);
    for (int k = 35; k >= 0; k--) begin
      sdi   = word[k];
      shift = 1'b1;
      load  = load_first && k == 35;
      cycles(1);
    end
    shift = 1'b0;
    load  = 1'b0;
    sdi   = 1'b0;
  endtask

  task automatic load_next();
    load = 1'b1;
    cycles(1);
    load = 1'b0;
  endtask

  // Planned reads
  // A closed form of the reads around one code change at slot boundary, with the old codes
  // steady before it. Reads count only writes from slot since on. After an increase from x to y
  // the channel stays silent until its pointer reaches the writes from slot boundary - x - 1 on,
  // which the old code never read. A release is a change from every channel muted.
  logic [35:0] plan_old [2];
  logic [35:0] plan_new [2];
  int          plan_boundary = 0;
  int          plan_since = 0;
  int          check_from = 1;
  int          check_to = 0;
  bit          check_both = 1'b0;

  task automatic plan(input logic [35:0] old_a, input logic [35:0] new_a, input int boundary,
                      input int since, input int from, input int to);
    plan_old[0]   = old_a;
    plan_new[0]   = new_a;
    plan_boundary = boundary;
    plan_since    = since;
    check_from    = from;
    check_to      = to;
    check_both    = 1'b0;
  endtask

  task automatic plan_release(input logic [35:0] word, input int slots);
    plan(ALL_MUTED, word, 0, 0, 0, slots - 1);
  endtask

  // Shifts a word in, loads it one slot into a frame and plans the reads around the next frame
  // boundary, which it returns.
  task automatic load_in_frame(input logic [35:0] old_word, input logic [35:0] new_word,
                               input int span, output int frame_start);
    shift_in(new_word);
    until_slot_mod8(1);
    load_next();
    frame_start = slot + 6;
    plan(old_word, new_word, frame_start, 0, slot + 1, frame_start + span);
  endtask

  function automatic int planned_cell(input int group, input int c, input int m);
    logic [35:0] old_word;
    logic [35:0] new_word;
    int          old_code;
    int          new_code;
    int          written;
    old_word = plan_old[group];
    new_word = plan_new[group];
    old_code = old_word[4 * c +: 3];
    new_code = new_word[4 * c +: 3];
    if (m < plan_boundary) begin
      if (old_word[4 * c + 3])
        return -1;
      written = m - old_code - 1;
    end else begin
      if (new_word[4 * c + 3])
        return -1;
      written = m - new_code - 1;
      if (!old_word[4 * c + 3] && written < plan_boundary - old_code - 1)
        return -1;
    end
    return written >= plan_since ? written % 8 : -1;
  endfunction

  task automatic check_plan(input int group, input logic [7:0] wr_sel, input logic [8:0][7:0] rd_sel,
                            input logic run);
    int           index;
    logic [7:0]   expected;
    if (wr_sel !== 8'b1 << (slot % 8) || run !== 1'b1)
      fail($sformatf("group %s slot %0d: wr_sel %b run %b", group ? "B" : "A", slot, wr_sel, run));
    for (int c = 0; c < 9; c++) begin
      index = planned_cell(group, c, slot);
      expected = index >= 0 ? 8'b1 << index : '0;
      if (rd_sel[c] !== expected)
        fail($sformatf("group %s slot %0d channel %0d: rd_sel %b, planned %b",
                       group ? "B" : "A", slot, c + 1, rd_sel[c], expected));
    end
  endtask

  always @(posedge clk_a) begin
    #1;
    if (slot >= check_from && slot <= check_to) begin
      check_plan(0, wr_a, rd_a, run_a);
      if (check_both)
        check_plan(1, wr_b, rd_b, run_b);
    end
  end

  // Idle and reset checks
  bit expect_idle = 1'b0;
  bit expect_awake = 1'b0;

  always @(posedge clk_a) begin
    #1;
    if (expect_idle && (wr_a !== '0 || rd_a !== '0 || run_a !== 1'b0))
      fail($sformatf("slots not idle: wr_sel %b run %b rd_sel %b", wr_a, run_a, rd_a));
    if (expect_awake && wake_n_a !== 1'b1)
      fail($sformatf("wake_n %b, expected high", wake_n_a));
  end

  task automatic expect_reset(input string where, input logic wake_level);
    if (wr_a !== '0 || rd_a !== '0 || run_a !== 1'b0 || wake_n_a !== wake_level)
      fail($sformatf("%s: wr_sel %b run %b wake_n %b rd_sel %b, expected every select low and wake_n %b",
                     where, wr_a, run_a, wake_n_a, rd_a, wake_level));
  endtask

  // wake_n must rise exactly at the (2 + WAKE)th rising edge after PD fell, and the slots start
  // two edges after it
  task automatic time_wake(input string where);
    int fall_edge;
    fall_edge = edges;
    while (wake_n_a !== 1'b1 && edges - fall_edge < 2 + WAKE + 10) begin
      @(posedge clk_a);
      #0.5;
    end
    if (wake_n_a !== 1'b1 || edges - fall_edge != 2 + WAKE)
      fail($sformatf("%s: wake_n %b at edge %0d after PD fell, expected to rise at edge %0d",
                     where, wake_n_a, edges - fall_edge, 2 + WAKE));
    else
      $display("%s: wake_n rose at edge %0d after PD fell", where, edges - fall_edge);
    #(PERIOD / 4 - 0.5);
  endtask

  task automatic release_pd(input string where, input logic [35:0] word, input int slots);
    pd   = 1'b0;
    slot = -(5 + WAKE);
    plan_release(word, slots);
    time_wake(where);
  endtask

  // The load edge is slot -3, so the release edge is two edges later and slot 0 the next
  task automatic load_and_release(input logic [35:0] word, input int slots);
    shift_in(word);
    slot = -4;
    plan_release(word, slots);
    load_next();
  endtask

  // Silent slots after a code change at boundary: every channel reads nothing for
  // max(0, new - old) slots and then once a slot
  task automatic count_silent(input logic [35:0] old_word, input logic [35:0] new_word, input int boundary);
    int silent [9];
    int first_read [9];
    int expected;
    for (int c = 0; c < 9; c++) begin
      silent[c] = 0;
      first_read[c] = -1;
    end
    until_slot(boundary - 1);
    for (int j = 0; j < 8; j++) begin
      @(posedge clk_a);
      #1;
      for (int c = 0; c < 9; c++) begin
        if (rd_a[c] === '0 && first_read[c] < 0)
          silent[c]++;
        else if (rd_a[c] !== '0 && first_read[c] < 0)
          first_read[c] = j;
        else if (rd_a[c] === '0)
          fail($sformatf("channel %0d silent again in slot %0d after its first read", c + 1, slot));
      end
    end
    for (int c = 0; c < 9; c++) begin
      expected = new_word[4 * c +: 3] > old_word[4 * c +: 3] ? new_word[4 * c +: 3] - old_word[4 * c +: 3] : 0;
      if (silent[c] != expected)
        fail($sformatf("channel %0d, code %0d to %0d: %0d silent slots, expected %0d",
                       c + 1, old_word[4 * c +: 3], new_word[4 * c +: 3], silent[c], expected));
    end
    #(PERIOD / 4 - 1);
  endtask

  // Scores
  int passed = 0;
  int failed = 0;
  int mark;

  task automatic start_case();
    mark = failures();
  endtask

  task automatic score(input string name);
    bit ok;
    ok = failures() == mark;
    $display("%s %s", ok ? "PASS" : "FAIL", name);
    if (ok) passed++; else failed++;
  endtask

  // Tests
  logic [35:0] first_codes;
  logic [35:0] sleep_codes;
  logic [35:0] rise_codes;
  logic [35:0] fall_codes;
  logic [35:0] muted_codes;
  logic [35:0] unmuted_codes;
  logic [35:0] next_codes;
  logic [35:0] word_a;
  logic [35:0] word_b;
  int          boundary;

  initial begin
    first_codes = pack("307516246", "---------");

    // 1: RST_N low from t = 0 with the clock running
    start_case();
    expect_awake = 1'b1;
    expect_idle  = 1'b1;
    #0.5 expect_reset("t = 0.5 ns, RST_N low", 1'b1);
    cycles(4);
    expect_reset("RST_N low, four edges", 1'b1);
    rst_n = 1'b1;
    cycles(2);
    score("reset by RST_N from time zero, no unknown output");

    // 2: no slots after RST_N until the first load, and no wake window
    start_case();
    cycles(20);
    shift_in(first_codes);
    cycles(5);
    expect_idle = 1'b0;
    slot = -4;
    plan_release(first_codes, 32);
    load = 1'b1;
    @(posedge clk_a);
    #1 if (run_a !== 1'b0) fail("run high at the load edge");
    #(PERIOD / 4 - 1) load = 1'b0;
    @(posedge clk_a);
    #1 if (run_a !== 1'b0) fail("run high one edge after the load");
    @(posedge clk_a);
    #1 if (run_a !== 1'b1 || wr_a !== '0) fail($sformatf("release edge: run %b wr_sel %b", run_a, wr_a));
    @(posedge clk_a);
    #1 if (wr_a !== 8'b1) fail($sformatf("slot 0: wr_sel %b", wr_a));
    #(PERIOD / 4 - 1);
    score("RST_N alone with PD low keeps wake_n high and idles the slots until the first load");

    // 3: every code at once, from the release
    start_case();
    until_slot(32);
    expect_awake = 1'b0;
    score("nine channels on codes 3 0 7 5 1 6 2 4 6 from release");

    // 4: PD released while RST_N is still low
    start_case();
    rst_n = 1'b0;
    pd    = 1'b1;
    #1 expect_reset("RST_N and PD asserted", 1'b0);
    cycles(3);
    pd = 1'b0;
    #1 expect_reset("PD released under RST_N", 1'b1);
    expect_awake = 1'b1;
    expect_idle  = 1'b1;
    #(PERIOD - 1);
    cycles(3);
    rst_n = 1'b1;
    cycles(2 + WAKE + 10);
    expect_awake = 1'b0;
    score("PD released before RST_N: the reset wins and no wake window follows");

    // 5: power-up order, RST_N then PD
    start_case();
    rst_n = 1'b0;
    pd    = 1'b1;
    cycles(3);
    rst_n = 1'b1;
    cycles(3);
    #1 expect_reset("RST_N released, PD high", 1'b0);
    #(PERIOD - 1);
    pd = 1'b0;
    time_wake("power-up, RST_N then PD");
    cycles(10);
    expect_idle = 1'b0;
    load_and_release(first_codes, 16);
    until_slot(16);
    score("power-up order RST_N then PD, wake window timed exactly, slots waiting for the load");

    // 6: RST_N and PD released within one clock period
    start_case();
    rst_n = 1'b0;
    pd    = 1'b1;
    cycles(3);
    rst_n = 1'b1;
    #5 pd = 1'b0;
    expect_idle = 1'b1;
    time_wake("RST_N released 5 ns before PD");
    expect_idle = 1'b0;
    load_and_release(first_codes, 16);
    until_slot(16);
    score("RST_N released 5 ns before PD with no clock edge between: wake window timed exactly");

    // 7: PD pulses shorter than a clock period
    start_case();
    until_slot(20);
    pd = 1'b1;
    #2 expect_reset("8 ns PD pulse", 1'b0);
    #6 release_pd("after an 8 ns PD pulse between edges", first_codes, 24);
    until_slot(24);
    #(PERIOD / 2) pd = 1'b1;
    #2 expect_reset("25 ns PD pulse across a rising edge", 1'b0);
    #23 release_pd("after a 25 ns PD pulse across an edge", first_codes, 24);
    until_slot(24);
    score("PD pulses shorter than a clock period, between edges and across an edge");

    // 8: codes kept through PD
    start_case();
    sleep_codes = pack("520743615", "---------");
    shift_in(sleep_codes);
    until_slot_mod8(4);
    load_next();
    until_slot(slot + 16);
    pd = 1'b1;
    cycles(10);
    release_pd("after PD with codes kept", sleep_codes, 24);
    until_slot(24);
    score("codes kept through PD");

    // 9: shift and load during PD, taking effect at release
    start_case();
    next_codes = pack("136402577", "---------");
    pd = 1'b1;
    cycles(2);
    shift_in(next_codes);
    load_next();
    shift_in(pack("777777777", "mmmmmmmmm"));
    cycles(2);
    release_pd("after a load during PD", next_codes, 24);
    until_slot(24);
    score("shifting and a load during PD, taking effect at release");

    // 10: LOAD between wraps while shifting continues; the load edge shifts the next word's first
    // bit, so the holding register must take the word before that shift
    start_case();
    word_a = pack("254107636", "---------");
    until_slot_mod8(6);
    boundary = slot + 37 - 3 + 8;
    plan(next_codes, word_a, boundary, 0, slot + 1, boundary + 40);
    shift_in(word_a);
    shift_in(pack("012345670", "---------"), 1'b1);
    until_slot(boundary + 40);
    score("shifting during reception with LOAD between wraps: new codes exactly at the next frame");

    // 11: a SHIFT edge between LOAD and the wrap
    start_case();
    word_b = pack("631570424", "---------");
    shift_in(word_b);
    until_slot_mod8(0);
    load_next();
    boundary = slot - 1 + 8;
    plan(word_a, word_b, boundary, 0, slot + 1, boundary + 16);
    until_slot_mod8(3);
    sdi   = 1'b1;
    shift = 1'b1;
    cycles(1);
    shift = 1'b0;
    sdi   = 1'b0;
    until_slot(boundary + 16);
    score("a SHIFT edge between LOAD and the wrap leaves the codes alone");

    // 12: a load at the edge that starts slot 7
    start_case();
    next_codes = pack("415263704", "---------");
    shift_in(next_codes);
    until_slot_mod8(6);
    load_next();
    boundary = slot + 9;
    plan(word_b, next_codes, boundary, 0, slot + 1, boundary + 16);
    until_slot(boundary + 16);
    score("a load at the edge that starts slot 7 waits a frame");

    // 13: code increase and decrease on every channel, each a different pair
    start_case();
    rise_codes = pack("071526346", "---------");
    fall_codes = pack("704231607", "---------");
    load_in_frame(next_codes, rise_codes, 8, boundary);
    load_in_frame(rise_codes, fall_codes, 16, boundary);
    count_silent(rise_codes, fall_codes, boundary);
    until_slot(boundary + 8);
    load_in_frame(fall_codes, rise_codes, 16, boundary);
    count_silent(fall_codes, rise_codes, boundary);
    until_slot(boundary + 16);
    score("code increase and decrease on every channel, 0 to 7 and 7 to 0 among them");

    // 14: mute on and off
    start_case();
    muted_codes   = pack("071526346", "-m--m---m");
    unmuted_codes = pack("071526343", "m---m-m--");
    load_in_frame(rise_codes, muted_codes, 8, boundary);
    load_in_frame(muted_codes, unmuted_codes, 24, boundary);
    until_slot(boundary + 24);
    score("mute on and off on several channels");

    // 15, 16: two groups chained through SDO, 72 bits, B's clock lagging and then leading A's
    for (int run_number = 0; run_number < 2; run_number++) begin
      start_case();
      if (run_number == 0) begin
        word_a = pack("162534707", "--m------");
        word_b = pack("725061344", "------m--");
      end else begin
        skew_b = -0.5;
        word_a = pack("340712565", "-------m-");
        word_b = pack("613257046", "m--------");
      end
      pd = 1'b1;
      cycles(2);
      shift_in(word_b);
      shift_in(word_a);
      load_next();
      cycles(2);
      if (check_a.model.hold !== word_a || check_b.model.hold !== word_b)
        fail($sformatf("models hold %h and %h, sent %h and %h",
                       check_a.model.hold, check_b.model.hold, word_a, word_b));
      plan(ALL_MUTED, word_a, 0, 0, 0, 31);
      plan_old[1] = ALL_MUTED;
      plan_new[1] = word_b;
      check_both  = 1'b1;
      pd   = 1'b0;
      slot = -(5 + WAKE);
      until_slot(32);
      check_both = 1'b0;
      score($sformatf("SDO chain of two groups, B's clock %s A's by 0.5 ns",
                      run_number == 0 ? "lagging" : "leading"));
    end

    $display("group sequencer tests: %0d passed, %0d failed", passed, failed);
    $display("failures = %0d", failures());
    $display("unknown_outputs = %0d", check_a.unknowns + check_b.unknowns);
    if (failures() != 0)
      $fatal(1, "group sequencer tests failed");
    $finish;
  end

endmodule
