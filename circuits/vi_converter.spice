* Source-degenerated V/I converter with split tails
.subckt vi_converter VDD VSS INP INN IVI PD IOUTP IOUTN

* Tail diode and split tails, 10 uA each. Low threshold and a wide channel keep
* the tails saturated with 0.27 V across them at ss_cold.
XMD IVI IVI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTP SP IVI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTN SN IVI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Input pair in wells tied to the sources. Dropping the body effect buys tail headroom,
* and the small gate keeps the read bus light.
XMP IOUTP INP SP SP sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMN IOUTN INN SN SN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Bus hold capacitors, 40 fF a side. At code 7 the bus holds each sample on its own after the
* read opens, and its own kT/C sets the channel's noise there.
XCHP INP VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
XCHN INN VSS sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* degeneration, about 30 kOhm for Gm near 35 uS
XRD SP SN VSS sky130_fd_pr__res_high_po w=1 l=79

* power-down pull-up of the tail gates
XIP PD_N PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN PD_N PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU IVI PD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vi_converter
