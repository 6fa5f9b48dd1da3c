// Sequencer for ngspice d_cosim, with one input and one output vector
`timescale 1ns / 1ps

module sequencer_cosim (
  input  logic [4:0]  inputs,
  output logic [17:0] outputs
);

  logic [7:0]  wr_sel;
  logic [7:0]  rd_sel;
  logic        run;
  logic        wake_n;
  logic [17:0] state;

  // d_cosim maps the first node of a list to the most significant bit, so the inputs arrive as
  // {CLK, PD, D2, D1, D0} and the outputs leave as {WR_SEL0..7, RD_SEL0..7, RUN, WAKE_N}.
  sequencer core (
    .clk    (inputs[4]),
    .pd     (inputs[3]),
    .code   (inputs[2:0]),
    .wr_sel (wr_sel),
    .rd_sel (rd_sel),
    .run    (run),
    .wake_n (wake_n)
  );

  always_comb begin
    for (int k = 0; k < 8; k++) begin
      state[17 - k] = wr_sel[k];
      state[9 - k]  = rd_sel[k];
    end
    state[1] = run;
    state[0] = wake_n;
  end

  // The outputs change in the same time step as the clock input. A delay here would let Icarus
  // run ahead of ngspice, which cannot be undone when ngspice rejects a time step, so the
  // clock-to-output delay is made by the output bridges' edges instead.
  assign outputs = state;

endmodule
