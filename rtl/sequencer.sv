// In slot m the sequencer selects cell m mod 8 for writing and cell (m - code - 1) mod 8 for
// reading, where code is reloaded at every wrap of the slot counter, and it holds rd_sel low until
// the first written cell comes round. PD resets every flop at once, and the release edge is the
// second rising clk edge after PD falls, when the synchroniser lets go. RUN rises at the release
// edge while clk is still high, so the late first edge this gives the phase driver lands in a slot
// with every select low, and slot 0 (wr_sel[0]) starts at the next rising edge. wake_n stays low
// until exactly WAKE_CYCLES clock cycles after the release edge.
`timescale 1ns / 1ps

module sequencer #(
  parameter int WAKE_CYCLES = 100
) (
  input  logic       clk,
  input  logic       pd,
  input  logic [2:0] code,
  output logic [7:0] wr_sel,
  output logic [7:0] rd_sel,
  output logic       run,
  output logic       wake_n
);

  localparam int WAKE_BITS = $clog2(WAKE_CYCLES);

  logic                 hold_early;
  logic                 hold;
  logic                 run_q;
  logic [2:0]           code_q;
  logic [2:0]           slot;
  logic                 filled;
  logic [7:0]           write_q;
  logic [7:0]           read_q;
  logic [WAKE_BITS-1:0] wake_count;
  logic                 wake_q;

  // reset synchroniser
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      hold_early <= 1'b1;
      hold       <= 1'b1;
    end else begin
      hold_early <= 1'b0;
      hold       <= hold_early;
    end
  end

  // slots, selects and wake timer
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      run_q      <= 1'b0;
      code_q     <= '0;
      slot       <= '0;
      filled     <= 1'b0;
      write_q    <= '0;
      read_q     <= '0;
      wake_count <= '0;
      wake_q     <= 1'b0;
    end else if (hold) begin
      if (!hold_early) begin
        run_q  <= 1'b1;
        code_q <= code;
      end
    end else begin
      slot    <= slot + 3'd1;
      write_q <= 8'b1 << slot;

      if (filled || slot > code_q)
        read_q <= 8'b1 << 3'(slot - code_q - 3'd1);
      else
        read_q <= '0;

      if (slot == 3'd7) begin
        code_q <= code;
        filled <= 1'b1;
      end

      if (!wake_q) begin
        wake_count <= wake_count + 1'b1;
        if (wake_count == WAKE_BITS'(WAKE_CYCLES - 1))
          wake_q <= 1'b1;
      end
    end
  end

  // Gate the outputs with PD as well. A PD that is already high when simulation starts gives the
  // flops no edge, and this keeps every output defined from the first instant all the same.
  assign wr_sel = write_q & {8{~pd}};
  assign rd_sel = read_q & {8{~pd}};
  assign run    = run_q & ~pd;
  assign wake_n = wake_q & ~pd;

endmodule
