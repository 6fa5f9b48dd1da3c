* Channel surroundings shared by the whole-channel benches
.include ../circuits/kutbeam.spice
.include transducer.spice
.include ../circuits/sum_load.spice

* KLU solves these transients about a fifth faster; .noise must not use it
.options klu

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* bias reference on its own supply
VREF reference_supply 0 {vdd}
IBIAS reference_supply ibias 10u

* 25 MHz clock, first rising edge at 20 ns
VCLK clk_source 0 pulse(0 {vdd} 19.9n 0.2n 0.2n 19.8n 40n)
RCLK clk_source clk 100

* controls through their drivers' resistance
RPD pd_source pd 1k
RD2 d2_source d2 1k
RD1 d1_source d1 1k
RD0 d0_source d0 1k

* transducer, channel and summing-node load
XSOURCE src in vss transducer
XDUT vdd vss in ibias clk pd d2 d1 d0 channel_outp channel_outn kutbeam
XLOAD ioutp ioutn vss sum_load

* output current sense
VSENSEP channel_outp ioutp 0
VSENSEN channel_outn ioutn 0
