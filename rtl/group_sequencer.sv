// Sequencer of the nine-channel group: the shared slot core with nine read pointers, fed from
// a serial code chain. While SHIFT is high each rising clk shifts SDI in, and SDO leaves through
// a lock-up latch open while clk is low. LOAD copies the chain into a holding register, which
// the slot core takes at the next frame, so the next line's codes can shift in during this one.
// The slots start at the first load after RST_N. PD stops them but keeps every code, and after
// PD they start again when the wake window ends.
`timescale 1ns / 1ps

module group_sequencer #(
  parameter int WAKE_CYCLES = 100
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            pd,
  input  logic            sdi,
  input  logic            shift,
  input  logic            load,
  output logic            sdo,
  output logic [7:0]      wr_sel,
  output logic [8:0][7:0] rd_sel,
  output logic            run,
  output logic            wake_n
);

  logic [35:0]     chain;
  logic [35:0]     holding;
  logic            armed;
  logic            sdo_q;
  logic            chain_last;
  logic [8:0][2:0] code;
  logic [8:0]      mute;

  // code chain and holding register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      chain   <= '0;
      holding <= '0;
      armed   <= 1'b0;
    end else begin
      if (shift)
        chain <= {chain[34:0], sdi};
      if (load) begin
        holding <= chain;
        armed   <= 1'b1;
      end
    end
  end

  // lock-up latch
  assign chain_last = chain[35];

  always_latch begin
    if (!rst_n)
      sdo_q <= 1'b0;
    else if (!clk)
      sdo_q <= chain_last;
  end

  assign sdo = sdo_q & rst_n;

  // channel c + 1 holds {mute, code} in bits 4c + 3 down to 4c
  for (genvar c = 0; c < 9; c++) begin : fields
    assign code[c] = holding[4 * c +: 3];
    assign mute[c] = holding[4 * c + 3];
  end

  slot_core #(
    .CHANNELS    (9),
    .WAKE_CYCLES (WAKE_CYCLES)
  ) core (
    .clk    (clk),
    .rst_n  (rst_n),
    .pd     (pd),
    .armed  (armed),
    .code   (code),
    .mute   (mute),
    .wr_sel (wr_sel),
    .rd_sel (rd_sel),
    .run    (run),
    .wake_n (wake_n)
  );

endmodule
