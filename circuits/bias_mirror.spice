* Bias mirror for the LNA diode and the V/I tails, gated by PD
.subckt bias_mirror VDD VSS IBIAS PD ILNA IVI

* reference diode, sinks IBIAS in power-down too
* The mirror's mismatch sets the LNA's bias current and so most of the channel-to-channel gain
* spread of a group. At w=4 l=2 it spread the 20 uA by about 2% (0.2 dB of gain, sigma), so the
* devices take 16 times the area at the same W/L.
XM0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* outputs, 20 uA to the LNA diode and 10 uA to the V/I
XM1 XL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2
XM2 XV IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Power-down switches sit in the output drains, so the gate line stays biased
* by IBIAS and the outputs turn on at once on release.
XS1 ILNA PD_N XL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2 IVI PD_N XV VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Power-down pull-up of the LNA bias line. Left floating, the bias diode and both LNA halves
* die away in weak inversion over milliseconds and still draw several uA microseconds after PD.
XPU ILNA PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PD inverter
XIP PD_N PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN PD_N PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends bias_mirror
