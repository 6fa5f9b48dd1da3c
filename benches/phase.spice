* kutbeam phase windows: the phase driver alone with ideal clock and selects, the delay core as its load
.include ../circuits/phase_driver.spice
.include ../circuits/delay_core.spice

* supplies, and the LNA outputs and read bus held at their operating levels
VDD vdd 0 {vdd}
VINP inp 0 0.8
VINN inn 0 0.8
VBUSP busp 0 0.65
VBUSN busn 0 0.65

* RUN rises before the first edge and falls in slot 6. Rising edges at 10 ns + 40 ns x slot.
VRUN run 0 pwl(0 0 2n 0 2.2n {vdd} 270n {vdd} 270.2n 0)
VCLK clk 0 pulse(0 {vdd} 9.9n 0.2n 0.2n 19.8n 40n)

* Slot m writes cell m and, up to slot 4, reads cell m + 4, so every read is held. The selects of
* a slot move 1 ns after the falling edge half a period ahead of it, as the sequencer sends them,
* but for three checks: the read select of slot 2 crosses half VDD 0.5 ns after its edge (a late
* select at a leading clock), that of slot 3 0.5 ns before its edge, and that of slot 4 6 ns after
* its edge, after the latch has closed at every corner. Slot 4 therefore reads cell 7 again, and
* cell 0 follows in slot 5. Slot 0's selects rise just after RUN, and every select falls at
* 271 ns, just after RUN falls, as in power-down.
VWS0 wr_sel0 0 pwl(0 0 3n 0 3.2n {vdd} 31n {vdd} 31.2n 0)
VWS1 wr_sel1 0 pwl(0 0 31n 0 31.2n {vdd} 71n {vdd} 71.2n 0)
VWS2 wr_sel2 0 pwl(0 0 71n 0 71.2n {vdd} 111n {vdd} 111.2n 0)
VWS3 wr_sel3 0 pwl(0 0 111n 0 111.2n {vdd} 151n {vdd} 151.2n 0)
VWS4 wr_sel4 0 pwl(0 0 151n 0 151.2n {vdd} 191n {vdd} 191.2n 0)
VWS5 wr_sel5 0 pwl(0 0 191n 0 191.2n {vdd} 231n {vdd} 231.2n 0)
VWS6 wr_sel6 0 pwl(0 0 231n 0 231.2n {vdd} 271n {vdd} 271.2n 0)
VWS7 wr_sel7 0 0
VRS4 rd_sel4 0 pwl(0 0 3n 0 3.2n {vdd} 31n {vdd} 31.2n 0)
VRS5 rd_sel5 0 pwl(0 0 31n 0 31.2n {vdd} 90.4n {vdd} 90.6n 0)
VRS6 rd_sel6 0 pwl(0 0 90.4n 0 90.6n {vdd} 129.4n {vdd} 129.6n 0)
VRS7 rd_sel7 0 pwl(0 0 129.4n 0 129.6n {vdd} 176n {vdd} 176.2n 0)
VRS0 rd_sel0 0 pwl(0 0 176n 0 176.2n {vdd} 231n {vdd} 231.2n 0)
VRS1 rd_sel1 0 pwl(0 0 231n 0 231.2n {vdd} 271n {vdd} 271.2n 0)
VRS2 rd_sel2 0 0
VRS3 rd_sel3 0 0
VRZ rd_zero 0 0

XPHASE vdd 0 clk run wr_sel0 wr_sel1 wr_sel2 wr_sel3 wr_sel4 wr_sel5 wr_sel6 wr_sel7
+ rd_sel0 rd_sel1 rd_sel2 rd_sel3 rd_sel4 rd_sel5 rd_sel6 rd_sel7 rd_zero
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 equalize phase_driver
XCORE inp inn busp busn wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 equalize 0 delay_core

* the channel top's route estimates between the phase driver and the core
CWIRE_EQ equalize 0 5f
CWIRE_WR0 wr0 0 5f
CWIRE_WR1 wr1 0 5f
CWIRE_WR2 wr2 0 5f
CWIRE_WR3 wr3 0 5f
CWIRE_WR4 wr4 0 5f
CWIRE_WR5 wr5 0 5f
CWIRE_WR6 wr6 0 5f
CWIRE_WR7 wr7 0 5f
CWIRE_RD0 rd0 0 5f
CWIRE_RD1 rd1 0 5f
CWIRE_RD2 rd2 0 5f
CWIRE_RD3 rd3 0 5f
CWIRE_RD4 rd4 0 5f
CWIRE_RD5 rd5 0 5f
CWIRE_RD6 rd6 0 5f
CWIRE_RD7 rd7 0 5f

.save v(clk) v(run) v(equalize) v(xphase.read) v(xphase.hold) v(xphase.rdlatch)
+ v(wr0) v(wr1) v(wr2) v(wr3) v(wr4) v(wr5) v(wr6) v(wr7)
+ v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7)

.control
set num_threads=1
tran 0.01n 300n 0 0.05n
let read = v(xphase.read)
let hold = v(xphase.hold)
let rdlatch = v(xphase.rdlatch)
set wr_vecnames
set wr_singlescale
wrdata phase.txt clk run equalize read hold rdlatch wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7
.endc
.end
