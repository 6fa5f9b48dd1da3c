// Group sequencer for ngspice d_cosim: one input vector and an output port a channel
`timescale 1ns / 1ps

module group_sequencer_cosim (
  input  logic [5:0]  inputs,
  output logic [17:0] channel1,
  output logic [17:0] channel2,
  output logic [17:0] channel3,
  output logic [17:0] channel4,
  output logic [17:0] channel5,
  output logic [17:0] channel6,
  output logic [17:0] channel7,
  output logic [17:0] channel8,
  output logic [17:0] channel9,
  output logic [0:0]  serial
);

  logic [7:0]        wr_sel;
  logic [8:0][7:0]   rd_sel;
  logic              run;
  logic              wake_n;
  logic              sdo;
  logic [8:0][17:0]  state;

  // d_cosim maps the first node of a list to the most significant bit, so the inputs arrive as
  // {CLK, RST_N, PD, SDI, SHIFT, LOAD} and each channel's port leaves as
  // {WR_SEL0..7, RD_SEL0..7, RUN, WAKE_N}, as in the channel's wrapper. The ivlng shim carries
  // at most 32 bits a port, hence a port a channel.
  group_sequencer core (
    .clk    (inputs[5]),
    .rst_n  (inputs[4]),
    .pd     (inputs[3]),
    .sdi    (inputs[2]),
    .shift  (inputs[1]),
    .load   (inputs[0]),
    .sdo    (sdo),
    .wr_sel (wr_sel),
    .rd_sel (rd_sel),
    .run    (run),
    .wake_n (wake_n)
  );

  for (genvar c = 0; c < 9; c++) begin : channels
    for (genvar k = 0; k < 8; k++) begin : cells
      assign state[c][17 - k] = wr_sel[k];
      assign state[c][9 - k]  = rd_sel[c][k];
    end
    assign state[c][1] = run;
    assign state[c][0] = wake_n;
  end

  // No delay here: Icarus must not run ahead of ngspice, so the output bridges make the
  // clock-to-output delay.
  assign channel1 = state[0];
  assign channel2 = state[1];
  assign channel3 = state[2];
  assign channel4 = state[3];
  assign channel5 = state[4];
  assign channel6 = state[5];
  assign channel7 = state[6];
  assign channel8 = state[7];
  assign channel9 = state[8];
  assign serial   = sdo;

endmodule
