// Sequencer of the single channel: the shared slot core with one channel, its code on three
// pins. PD resets every flop at once. wake_n falls with PD and rises exactly WAKE_CYCLES clock
// cycles after the second rising clk edge after PD falls, and the release edge is the second
// rising edge after wake_n rises. RUN rises at the release edge while clk is still high, so the
// late first edge this gives the phase driver lands in a slot with every select low, and slot 0
// starts at the next rising edge, its selects already set on the falling edge before it.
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

  slot_core #(
    .CHANNELS    (1),
    .WAKE_CYCLES (WAKE_CYCLES)
  ) core (
    .clk    (clk),
    .rst_n  (1'b1),
    .pd     (pd),
    .armed  (1'b1),
    .code   (code),
    .mute   (1'b0),
    .wr_sel (wr_sel),
    .rd_sel (rd_sel),
    .run    (run),
    .wake_n (wake_n)
  );

endmodule
