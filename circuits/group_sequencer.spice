* group sequencer: rtl/group_sequencer.sv in Icarus through d_cosim, bridged at the digital
* supply level. The write selects, RUN and WAKE_N are one route shared by the nine channels; the
* wrapper gives every channel a port of its own (the co-simulation carries at most 32 bits a
* port), and the shared nets take channel 1's copies, the others' staying digital and unloaded.
.subckt group_sequencer CLK RST_N PD SDI SHIFT LOAD SDO
+ WR_SEL0 WR_SEL1 WR_SEL2 WR_SEL3 WR_SEL4 WR_SEL5 WR_SEL6 WR_SEL7 RUN WAKE_N
+ RD1_SEL0 RD1_SEL1 RD1_SEL2 RD1_SEL3 RD1_SEL4 RD1_SEL5 RD1_SEL6 RD1_SEL7
+ RD2_SEL0 RD2_SEL1 RD2_SEL2 RD2_SEL3 RD2_SEL4 RD2_SEL5 RD2_SEL6 RD2_SEL7
+ RD3_SEL0 RD3_SEL1 RD3_SEL2 RD3_SEL3 RD3_SEL4 RD3_SEL5 RD3_SEL6 RD3_SEL7
+ RD4_SEL0 RD4_SEL1 RD4_SEL2 RD4_SEL3 RD4_SEL4 RD4_SEL5 RD4_SEL6 RD4_SEL7
+ RD5_SEL0 RD5_SEL1 RD5_SEL2 RD5_SEL3 RD5_SEL4 RD5_SEL5 RD5_SEL6 RD5_SEL7
+ RD6_SEL0 RD6_SEL1 RD6_SEL2 RD6_SEL3 RD6_SEL4 RD6_SEL5 RD6_SEL6 RD6_SEL7
+ RD7_SEL0 RD7_SEL1 RD7_SEL2 RD7_SEL3 RD7_SEL4 RD7_SEL5 RD7_SEL6 RD7_SEL7
+ RD8_SEL0 RD8_SEL1 RD8_SEL2 RD8_SEL3 RD8_SEL4 RD8_SEL5 RD8_SEL6 RD8_SEL7
+ RD9_SEL0 RD9_SEL1 RD9_SEL2 RD9_SEL3 RD9_SEL4 RD9_SEL5 RD9_SEL6 RD9_SEL7

* input thresholds
* XSPICE's default 1 ns delays are cut to 1 ps here and in d_cosim. The outputs' 2 ns edges
* cross half the supply 1 ns after the clock edge that launches them, which stands in for the
* flops' clock-to-output delay.
ain [CLK RST_N PD SDI SHIFT LOAD] [clk_d rst_d pd_d sdi_d shift_d load_d] group_in
.model group_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* logic: one output list, which d_cosim splits over the module's ports in their order: a port a
* channel, {WR_SEL0..7, RD_SEL0..7, RUN, WAKE_N}, then SDO. The first node of each port is its
* most significant bit.
acore [clk_d rst_d pd_d sdi_d shift_d load_d]
+ [c1_wr0 c1_wr1 c1_wr2 c1_wr3 c1_wr4 c1_wr5 c1_wr6 c1_wr7 c1_rd0 c1_rd1 c1_rd2 c1_rd3 c1_rd4 c1_rd5 c1_rd6 c1_rd7 c1_run c1_wake
+ c2_wr0 c2_wr1 c2_wr2 c2_wr3 c2_wr4 c2_wr5 c2_wr6 c2_wr7 c2_rd0 c2_rd1 c2_rd2 c2_rd3 c2_rd4 c2_rd5 c2_rd6 c2_rd7 c2_run c2_wake
+ c3_wr0 c3_wr1 c3_wr2 c3_wr3 c3_wr4 c3_wr5 c3_wr6 c3_wr7 c3_rd0 c3_rd1 c3_rd2 c3_rd3 c3_rd4 c3_rd5 c3_rd6 c3_rd7 c3_run c3_wake
+ c4_wr0 c4_wr1 c4_wr2 c4_wr3 c4_wr4 c4_wr5 c4_wr6 c4_wr7 c4_rd0 c4_rd1 c4_rd2 c4_rd3 c4_rd4 c4_rd5 c4_rd6 c4_rd7 c4_run c4_wake
+ c5_wr0 c5_wr1 c5_wr2 c5_wr3 c5_wr4 c5_wr5 c5_wr6 c5_wr7 c5_rd0 c5_rd1 c5_rd2 c5_rd3 c5_rd4 c5_rd5 c5_rd6 c5_rd7 c5_run c5_wake
+ c6_wr0 c6_wr1 c6_wr2 c6_wr3 c6_wr4 c6_wr5 c6_wr6 c6_wr7 c6_rd0 c6_rd1 c6_rd2 c6_rd3 c6_rd4 c6_rd5 c6_rd6 c6_rd7 c6_run c6_wake
+ c7_wr0 c7_wr1 c7_wr2 c7_wr3 c7_wr4 c7_wr5 c7_wr6 c7_wr7 c7_rd0 c7_rd1 c7_rd2 c7_rd3 c7_rd4 c7_rd5 c7_rd6 c7_rd7 c7_run c7_wake
+ c8_wr0 c8_wr1 c8_wr2 c8_wr3 c8_wr4 c8_wr5 c8_wr6 c8_wr7 c8_rd0 c8_rd1 c8_rd2 c8_rd3 c8_rd4 c8_rd5 c8_rd6 c8_rd7 c8_run c8_wake
+ c9_wr0 c9_wr1 c9_wr2 c9_wr3 c9_wr4 c9_wr5 c9_wr6 c9_wr7 c9_rd0 c9_rd1 c9_rd2 c9_rd3 c9_rd4 c9_rd5 c9_rd6 c9_rd7 c9_run c9_wake
+ sdo_d] group_logic
.model group_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/group_sequencer.vvp"] delay=1p

* output drivers: shared selects, RUN and WAKE_N from channel 1's port, every channel's reads, SDO
aout [c1_wr0 c1_wr1 c1_wr2 c1_wr3 c1_wr4 c1_wr5 c1_wr6 c1_wr7 c1_run c1_wake c1_rd0 c1_rd1 c1_rd2 c1_rd3 c1_rd4 c1_rd5 c1_rd6 c1_rd7 c2_rd0 c2_rd1 c2_rd2 c2_rd3 c2_rd4 c2_rd5 c2_rd6 c2_rd7 c3_rd0 c3_rd1 c3_rd2 c3_rd3 c3_rd4 c3_rd5 c3_rd6 c3_rd7 c4_rd0 c4_rd1 c4_rd2 c4_rd3 c4_rd4 c4_rd5 c4_rd6 c4_rd7 c5_rd0 c5_rd1 c5_rd2 c5_rd3 c5_rd4 c5_rd5 c5_rd6 c5_rd7 c6_rd0 c6_rd1 c6_rd2 c6_rd3 c6_rd4 c6_rd5 c6_rd6 c6_rd7 c7_rd0 c7_rd1 c7_rd2 c7_rd3 c7_rd4 c7_rd5 c7_rd6 c7_rd7 c8_rd0 c8_rd1 c8_rd2 c8_rd3 c8_rd4 c8_rd5 c8_rd6 c8_rd7 c9_rd0 c9_rd1 c9_rd2 c9_rd3 c9_rd4 c9_rd5 c9_rd6 c9_rd7 sdo_d]
+ [WR_SEL0 WR_SEL1 WR_SEL2 WR_SEL3 WR_SEL4 WR_SEL5 WR_SEL6 WR_SEL7 RUN WAKE_N
+ RD1_SEL0 RD1_SEL1 RD1_SEL2 RD1_SEL3 RD1_SEL4 RD1_SEL5 RD1_SEL6 RD1_SEL7
+ RD2_SEL0 RD2_SEL1 RD2_SEL2 RD2_SEL3 RD2_SEL4 RD2_SEL5 RD2_SEL6 RD2_SEL7
+ RD3_SEL0 RD3_SEL1 RD3_SEL2 RD3_SEL3 RD3_SEL4 RD3_SEL5 RD3_SEL6 RD3_SEL7
+ RD4_SEL0 RD4_SEL1 RD4_SEL2 RD4_SEL3 RD4_SEL4 RD4_SEL5 RD4_SEL6 RD4_SEL7
+ RD5_SEL0 RD5_SEL1 RD5_SEL2 RD5_SEL3 RD5_SEL4 RD5_SEL5 RD5_SEL6 RD5_SEL7
+ RD6_SEL0 RD6_SEL1 RD6_SEL2 RD6_SEL3 RD6_SEL4 RD6_SEL5 RD6_SEL6 RD6_SEL7
+ RD7_SEL0 RD7_SEL1 RD7_SEL2 RD7_SEL3 RD7_SEL4 RD7_SEL5 RD7_SEL6 RD7_SEL7
+ RD8_SEL0 RD8_SEL1 RD8_SEL2 RD8_SEL3 RD8_SEL4 RD8_SEL5 RD8_SEL6 RD8_SEL7
+ RD9_SEL0 RD9_SEL1 RD9_SEL2 RD9_SEL3 RD9_SEL4 RD9_SEL5 RD9_SEL6 RD9_SEL7
+ SDO] group_out
.model group_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n

.ends group_sequencer
