* Group surroundings shared by the group's benches: supplies, nine bias references, the clock,
* nine transducers and the summing-node load. Each bench adds PD, RST_N, the code loading and
* the nine echo sources src1..src9.
.include ../circuits/kutbeam_group.spice
.include transducer.spice
.include ../circuits/sum_load.spice

* KLU solves these transients about a fifth faster
.options klu

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* a bias reference a channel, each on its own supply
VREF reference_supply 0 {vdd}
IBIAS1 reference_supply ibias1 10u
IBIAS2 reference_supply ibias2 10u
IBIAS3 reference_supply ibias3 10u
IBIAS4 reference_supply ibias4 10u
IBIAS5 reference_supply ibias5 10u
IBIAS6 reference_supply ibias6 10u
IBIAS7 reference_supply ibias7 10u
IBIAS8 reference_supply ibias8 10u
IBIAS9 reference_supply ibias9 10u

* 25 MHz clock, first rising edge at 20 ns, edge n at 20 + 40 n ns
VCLK clk_source 0 pulse(0 {vdd} 19.9n 0.2n 0.2n 19.8n 40n)
RCLK clk_source clk 100

* controls through their drivers' resistance
RRST rst_source rst_n 1k
RPD pd_source pd 1k
RSDI sdi_source sdi 1k
RSHIFT shift_source shift 1k
RLOAD load_source load 1k

* transducers, group and summing-node load
XSOURCE1 src1 in1 vss transducer
XSOURCE2 src2 in2 vss transducer
XSOURCE3 src3 in3 vss transducer
XSOURCE4 src4 in4 vss transducer
XSOURCE5 src5 in5 vss transducer
XSOURCE6 src6 in6 vss transducer
XSOURCE7 src7 in7 vss transducer
XSOURCE8 src8 in8 vss transducer
XSOURCE9 src9 in9 vss transducer
XDUT vdd vss in1 in2 in3 in4 in5 in6 in7 in8 in9 ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 ibias9
+ clk rst_n pd sdi shift load sdo group_outp group_outn kutbeam_group
XLOAD ioutp ioutn vss sum_load

* output current sense
VSENSEP group_outp ioutp 0
VSENSEN group_outn ioutn 0
