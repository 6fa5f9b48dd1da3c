* kutbeam pedestal: delay-line output at zero input, selects at code 0 from sources
.include ../circuits/kutbeam.spice
.include ../circuits/sum_load.spice
.include transducer.spice

* supplies and bias
VDD vdd 0 {vdd}
VREF reference_supply 0 {vdd}
IBIAS reference_supply ibias 10u

* controls: active, wake switch open, sequencer running
VPD pd 0 0
VWAKE wake_n 0 {vdd}
VRUN run 0 {vdd}
VCLK clk 0 pulse(0 {vdd} 1n 0.2n 0.2n 19.8n 40n)

* Sequencer pattern at code 0: slot m writes cell m mod 8 and reads cell m-1.
* The selects move 1 ns after each rising edge, and nothing is read in slot 0. The sequencer
* sends them on the falling edge before, and the select latches take either alike.
VWS0 wr_sel0 0 pwl(0n 0 2n 0 2.2n {vdd} 42n {vdd} 42.2n 0 322n 0 322.2n {vdd} 362n {vdd} 362.2n 0 642n 0 642.2n {vdd})
VWS1 wr_sel1 0 pwl(0n 0 42n 0 42.2n {vdd} 82n {vdd} 82.2n 0 362n 0 362.2n {vdd} 402n {vdd} 402.2n 0)
VWS2 wr_sel2 0 pwl(0n 0 82n 0 82.2n {vdd} 122n {vdd} 122.2n 0 402n 0 402.2n {vdd} 442n {vdd} 442.2n 0)
VWS3 wr_sel3 0 pwl(0n 0 122n 0 122.2n {vdd} 162n {vdd} 162.2n 0 442n 0 442.2n {vdd} 482n {vdd} 482.2n 0)
VWS4 wr_sel4 0 pwl(0n 0 162n 0 162.2n {vdd} 202n {vdd} 202.2n 0 482n 0 482.2n {vdd} 522n {vdd} 522.2n 0)
VWS5 wr_sel5 0 pwl(0n 0 202n 0 202.2n {vdd} 242n {vdd} 242.2n 0 522n 0 522.2n {vdd} 562n {vdd} 562.2n 0)
VWS6 wr_sel6 0 pwl(0n 0 242n 0 242.2n {vdd} 282n {vdd} 282.2n 0 562n 0 562.2n {vdd} 602n {vdd} 602.2n 0)
VWS7 wr_sel7 0 pwl(0n 0 282n 0 282.2n {vdd} 322n {vdd} 322.2n 0 602n 0 602.2n {vdd} 642n {vdd} 642.2n 0)
VRS0 rd_sel0 0 pwl(0n 0 42n 0 42.2n {vdd} 82n {vdd} 82.2n 0 362n 0 362.2n {vdd} 402n {vdd} 402.2n 0)
VRS1 rd_sel1 0 pwl(0n 0 82n 0 82.2n {vdd} 122n {vdd} 122.2n 0 402n 0 402.2n {vdd} 442n {vdd} 442.2n 0)
VRS2 rd_sel2 0 pwl(0n 0 122n 0 122.2n {vdd} 162n {vdd} 162.2n 0 442n 0 442.2n {vdd} 482n {vdd} 482.2n 0)
VRS3 rd_sel3 0 pwl(0n 0 162n 0 162.2n {vdd} 202n {vdd} 202.2n 0 482n 0 482.2n {vdd} 522n {vdd} 522.2n 0)
VRS4 rd_sel4 0 pwl(0n 0 202n 0 202.2n {vdd} 242n {vdd} 242.2n 0 522n 0 522.2n {vdd} 562n {vdd} 562.2n 0)
VRS5 rd_sel5 0 pwl(0n 0 242n 0 242.2n {vdd} 282n {vdd} 282.2n 0 562n 0 562.2n {vdd} 602n {vdd} 602.2n 0)
VRS6 rd_sel6 0 pwl(0n 0 282n 0 282.2n {vdd} 322n {vdd} 322.2n 0 602n 0 602.2n {vdd} 642n {vdd} 642.2n 0)
VRS7 rd_sel7 0 pwl(0n 0 322n 0 322.2n {vdd} 362n {vdd} 362.2n 0 642n 0 642.2n {vdd})

* zero input through the transducer
VSRC src 0 0
XSOURCE src in 0 transducer

* channel without its sequencer
XCHANNEL vdd 0 in ibias clk pd run wake_n wr_sel0 wr_sel1 wr_sel2 wr_sel3 wr_sel4 wr_sel5 wr_sel6 wr_sel7
+ rd_sel0 rd_sel1 rd_sel2 rd_sel3 rd_sel4 rd_sel5 rd_sel6 rd_sel7 ioutp ioutn outp outn busp busn kutbeam_analog
XLOAD ioutp ioutn 0 sum_load

.save v(clk) v(busp) v(busn) v(xchannel.xcore.rd0) v(xchannel.xcore.rd1) v(xchannel.xcore.rd2) v(xchannel.xcore.rd3) v(xchannel.xcore.rd4) v(xchannel.xcore.rd5) v(xchannel.xcore.rd6) v(xchannel.xcore.rd7)
* The held charge drifts by up to 0.5 mV a cell at the default reltol, so we tighten it.
.option reltol=1e-4
.options klu
.tran 0.2n 682n

.control
set num_threads=1
run
let rd0 = v(xchannel.xcore.rd0)
let rd1 = v(xchannel.xcore.rd1)
let rd2 = v(xchannel.xcore.rd2)
let rd3 = v(xchannel.xcore.rd3)
let rd4 = v(xchannel.xcore.rd4)
let rd5 = v(xchannel.xcore.rd5)
let rd6 = v(xchannel.xcore.rd6)
let rd7 = v(xchannel.xcore.rd7)
set wr_vecnames
set wr_singlescale
wrdata pedestal.txt clk busp busn rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7
.endc
.end
