* kutbeam pedestal: delay-line output at zero input, selects at code 0 from sources
.include ../circuits/lna.spice
.include ../circuits/bias_mirror.spice
.include ../circuits/wake_switch.spice
.include ../circuits/phase_driver.spice
.include ../circuits/delay_core.spice
.include ../circuits/vi_converter.spice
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
* The selects move 1 ns after each rising edge, and nothing is read in slot 0.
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

* channel blocks
XBIAS vdd 0 ibias pd ilna ivi bias_mirror
XLNA vdd 0 in outp outn ilna gate_rep bias lna
XWAKE in gate_rep bias wake_n vdd 0 wake_switch
XPHASE vdd 0 clk run wr_sel0 wr_sel1 wr_sel2 wr_sel3 wr_sel4 wr_sel5 wr_sel6 wr_sel7 rd_sel0 rd_sel1 rd_sel2 rd_sel3 rd_sel4 rd_sel5 rd_sel6 rd_sel7 wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 equalize phase_driver
XCORE outp outn busp busn wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 equalize 0 delay_core
XVI vdd 0 busp busn ivi pd ioutp ioutn vi_converter
XLOAD ioutp ioutn 0 sum_load

* wire loads as in the channel top
CWIRE_IN in 0 20f
CWIRE_BIAS bias 0 20f
CWIRE_OUTP outp 0 30f
CWIRE_OUTN outn 0 30f
CWIRE_BUSP busp 0 10f
CWIRE_BUSN busn 0 10f
CWIRE_EQ equalize 0 5f
CWIRE_WR0 wr0 0 5f
CWIRE_RD0 rd0 0 5f
CWIRE_WR1 wr1 0 5f
CWIRE_RD1 rd1 0 5f
CWIRE_WR2 wr2 0 5f
CWIRE_RD2 rd2 0 5f
CWIRE_WR3 wr3 0 5f
CWIRE_RD3 rd3 0 5f
CWIRE_WR4 wr4 0 5f
CWIRE_RD4 rd4 0 5f
CWIRE_WR5 wr5 0 5f
CWIRE_RD5 rd5 0 5f
CWIRE_WR6 wr6 0 5f
CWIRE_RD6 rd6 0 5f
CWIRE_WR7 wr7 0 5f
CWIRE_RD7 rd7 0 5f

.save v(clk) v(busp) v(busn) v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7)
* The held charge drifts by up to 0.5 mV a cell at the default reltol, so we tighten it.
.option reltol=1e-4
.tran 0.2n 682n

.control
set num_threads=1
run
set wr_vecnames
set wr_singlescale
wrdata pedestal.txt clk busp busn rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7
.endc
.end
