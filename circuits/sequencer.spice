* sequencer: rtl/sequencer.sv in Icarus through d_cosim, bridged at the digital supply level
.subckt sequencer CLK PD D2 D1 D0
+ WR_SEL0 WR_SEL1 WR_SEL2 WR_SEL3 WR_SEL4 WR_SEL5 WR_SEL6 WR_SEL7
+ RD_SEL0 RD_SEL1 RD_SEL2 RD_SEL3 RD_SEL4 RD_SEL5 RD_SEL6 RD_SEL7
+ RUN WAKE_N

* input thresholds
* XSPICE's default 1 ns delays are cut to 1 ps here and in d_cosim. The outputs' 2 ns edges
* cross half the supply 1 ns after the clock edge that launches them, which stands in for the
* flops' clock-to-output delay.
ain [CLK PD D2 D1 D0] [clk_d pd_d d2_d d1_d d0_d] seq_in
.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* logic
* d_cosim maps the first node of each list to the most significant bit of the module's vector.
acore [clk_d pd_d d2_d d1_d d0_d]
+ [wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 run_d wake_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=1p

* output drivers
aout [wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 run_d wake_d]
+ [WR_SEL0 WR_SEL1 WR_SEL2 WR_SEL3 WR_SEL4 WR_SEL5 WR_SEL6 WR_SEL7
+ RD_SEL0 RD_SEL1 RD_SEL2 RD_SEL3 RD_SEL4 RD_SEL5 RD_SEL6 RD_SEL7 RUN WAKE_N] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n

.ends sequencer
