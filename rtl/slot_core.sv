// Slot counter, shared write pointer and one read pointer a channel, as used by the single
// channel and by the nine-channel group. In slot m every channel writes cell m mod 8 and reads
// cell (m - code - 1) mod 8, but only while that cell is fresh: written since it was last read.
// A fresh bit a cell and channel makes a code change silence the channel for the slots it would
// otherwise repeat, and at code 7 the slot's write sets the bit again after its read cleared it.
// Codes and mute bits are taken at the release edge and at the edge that starts slot 7. The
// selects of each slot leave on the falling clk edge half a period ahead of it, so the phase
// drivers' select latches, open only after their own rising edge, take them with about half a
// period to spare on either side whatever the clock tree and the skew across the tile.
`timescale 1ns / 1ps

module slot_core #(
  parameter int CHANNELS = 1,
  parameter int WAKE_CYCLES = 100
) (
  input  logic                       clk,
  input  logic                       rst_n,
  input  logic                       pd,
  input  logic                       armed,
  input  logic [CHANNELS-1:0][2:0]   code,
  input  logic [CHANNELS-1:0]        mute,
  output logic [7:0]                 wr_sel,
  output logic [CHANNELS-1:0][7:0]   rd_sel,
  output logic                       run,
  output logic                       wake_n
);

  localparam int WAKE_BITS = $clog2(WAKE_CYCLES);

  logic                      clear;
  logic                      active;
  logic                      release_early;
  logic                      released;
  logic                      run_q;
  logic [2:0]                slot;
  logic [7:0]                write_q;
  logic [CHANNELS-1:0][7:0]  read_q;
  logic [CHANNELS-1:0][7:0]  fresh;
  logic [CHANNELS-1:0][7:0]  fresh_next;
  logic [CHANNELS-1:0][2:0]  pointer;
  logic [CHANNELS-1:0][7:0]  read_next;
  logic [7:0]                write_out;
  logic [CHANNELS-1:0][7:0]  read_out;
  logic [CHANNELS-1:0][2:0]  code_q;
  logic [CHANNELS-1:0]       mute_q;
  logic                      wake_early;
  logic                      wake_go;
  logic [WAKE_BITS-1:0]      wake_count;
  logic                      asleep;
  logic                      wake_clear;

  assign clear      = pd | ~rst_n;
  assign active     = ~pd & rst_n;
  assign wake_clear = ~rst_n & ~pd;

  // Release synchroniser. The slots wait out the wake window, because the delay line would only
  // sample the settling bias there, and idle it saves the phase driver's power and keeps the
  // summing bus quiet.
  always_ff @(posedge clk or posedge clear) begin
    if (clear) begin
      release_early <= 1'b0;
      released      <= 1'b0;
    end else begin
      release_early <= armed & ~asleep;
      released      <= release_early;
    end
  end

  // The read of the last slot clears its cell's bit before that slot's write sets its own.
  always_comb begin
    for (int c = 0; c < CHANNELS; c++) begin
      fresh_next[c] = (fresh[c] & ~read_q[c]) | write_q;
      pointer[c]    = slot - code_q[c] - 3'd1;
      read_next[c]  = fresh_next[c] & (8'b1 << pointer[c]) & {8{~mute_q[c]}};
    end
  end

  // slots, selects and fresh bits
  always_ff @(posedge clk or posedge clear) begin
    if (clear) begin
      run_q   <= 1'b0;
      slot    <= '0;
      write_q <= '0;
      read_q  <= '0;
      fresh   <= '0;
    end else if (!released) begin
      if (release_early)
        run_q <= 1'b1;
    end else begin
      slot    <= slot + 3'd1;
      write_q <= 8'b1 << slot;

      fresh <= fresh_next;
      read_q  <= read_next;
    end
  end

  // Selects of the next slot, from the state the last rising edge left
  always_ff @(negedge clk or posedge clear) begin
    if (clear) begin
      write_out <= '0;
      read_out  <= '0;
    end else if (released) begin
      write_out <= 8'b1 << slot;
      read_out  <= read_next;
    end
  end

  // Code register. PD keeps it, so only RST_N clears it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code_q <= '0;
      mute_q <= '0;
    end else if ((release_early && !released) || (released && slot == 3'd7)) begin
      code_q <= code;
      mute_q <= mute;
    end
  end

  // wake timer, released by PD alone
  always_ff @(posedge clk or posedge clear) begin
    if (clear) begin
      wake_early <= 1'b0;
      wake_go    <= 1'b0;
      wake_count <= '0;
    end else begin
      wake_early <= 1'b1;
      wake_go    <= wake_early;
      if (wake_go && asleep)
        wake_count <= wake_count + 1'b1;
    end
  end

  // PD sets asleep at once and RST_N clears it while PD is low; otherwise the wake count
  // clears it. The flow reads this flop through the stock Verilog front end, because slang takes
  // a single asynchronous control a flop.
  always_ff @(posedge clk or posedge pd or posedge wake_clear) begin
    if (pd)
      asleep <= 1'b1;
    else if (wake_clear)
      asleep <= 1'b0;
    else if (wake_go && wake_count == WAKE_BITS'(WAKE_CYCLES - 1))
      asleep <= 1'b0;
  end

  // Gate the outputs as well. A PD or RST_N already asserted when simulation starts gives the
  // flops no edge, and this keeps every output defined from the first instant all the same.
  assign wr_sel = write_out & {8{active}};
  assign rd_sel = read_out & {CHANNELS{{8{active}}}};
  assign run    = run_q & active;
  assign wake_n = ~pd & (~rst_n | ~asleep);

endmodule
