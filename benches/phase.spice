* kutbeam phase windows: the phase driver alone with ideal clock and selects, the delay core as its load
.include ../circuits/phase_driver.spice
.include ../circuits/delay_core.spice

* Clock high time. The deck runs at 20 ns, then at 10 and 30 ns (25% and 75% duty).
.param high=20n

* Slot m's selects move 1 ns after the falling edge half a period ahead of the slot's rising
* edge, as the sequencer sends them.
.param move1={high+11n} move2={high+51n} move3={high+91n} move4={high+131n}
.param move5={high+171n} move6={high+211n} move7={high+251n}

* supplies, and the LNA outputs and read bus held at their operating levels
VDD vdd 0 {vdd}
VINP inp 0 0.8
VINN inn 0 0.8
VBUSP busp 0 0.65
VBUSN busn 0 0.65

* RUN rises before the first edge and falls in slot 7. Rising edges at 10 ns + 40 ns x slot.
VRUN run 0 pwl(0 0 2n 0 2.2n {vdd} 310n {vdd} 310.2n 0)
VCLK clk 0 pulse(0 {vdd} 9.9n 0.2n 0.2n {high-0.2n} 40n)

* Slot m writes cell m. Slots 0 to 3 read cells 4 to 7, so every read is held. Three read selects
* are timed from the rising edge instead: that of slot 2 crosses half VDD 0.5 ns after its edge
* (a late select at a leading clock), that of slot 3 0.5 ns before its edge, and that of slot 4
* 6 ns after its edge, after the latch has closed at every corner. Slot 4 therefore reads cell 7
* again, and cells 0 and 1 follow in slots 5 and 6. Slot 0's selects rise just after RUN, and every
* select falls at 311 ns, just after RUN falls, as in power-down.
VWS0 wr_sel0 0 pwl(0 0 3n 0 3.2n {vdd} {move1} {vdd} {move1+0.2n} 0)
VWS1 wr_sel1 0 pwl(0 0 {move1} 0 {move1+0.2n} {vdd} {move2} {vdd} {move2+0.2n} 0)
VWS2 wr_sel2 0 pwl(0 0 {move2} 0 {move2+0.2n} {vdd} {move3} {vdd} {move3+0.2n} 0)
VWS3 wr_sel3 0 pwl(0 0 {move3} 0 {move3+0.2n} {vdd} {move4} {vdd} {move4+0.2n} 0)
VWS4 wr_sel4 0 pwl(0 0 {move4} 0 {move4+0.2n} {vdd} {move5} {vdd} {move5+0.2n} 0)
VWS5 wr_sel5 0 pwl(0 0 {move5} 0 {move5+0.2n} {vdd} {move6} {vdd} {move6+0.2n} 0)
VWS6 wr_sel6 0 pwl(0 0 {move6} 0 {move6+0.2n} {vdd} {move7} {vdd} {move7+0.2n} 0)
VWS7 wr_sel7 0 pwl(0 0 {move7} 0 {move7+0.2n} {vdd} 311n {vdd} 311.2n 0)
VRS4 rd_sel4 0 pwl(0 0 3n 0 3.2n {vdd} {move1} {vdd} {move1+0.2n} 0)
VRS5 rd_sel5 0 pwl(0 0 {move1} 0 {move1+0.2n} {vdd} 90.4n {vdd} 90.6n 0)
VRS6 rd_sel6 0 pwl(0 0 90.4n 0 90.6n {vdd} 129.4n {vdd} 129.6n 0)
VRS7 rd_sel7 0 pwl(0 0 129.4n 0 129.6n {vdd} 176n {vdd} 176.2n 0)
VRS0 rd_sel0 0 pwl(0 0 176n 0 176.2n {vdd} {move6} {vdd} {move6+0.2n} 0)
VRS1 rd_sel1 0 pwl(0 0 {move6} 0 {move6+0.2n} {vdd} {move7} {vdd} {move7+0.2n} 0)
VRS2 rd_sel2 0 pwl(0 0 {move7} 0 {move7+0.2n} {vdd} 311n {vdd} 311.2n 0)
VRS3 rd_sel3 0 0

XPHASE vdd 0 clk run wr_sel0 wr_sel1 wr_sel2 wr_sel3 wr_sel4 wr_sel5 wr_sel6 wr_sel7
+ rd_sel0 rd_sel1 rd_sel2 rd_sel3 rd_sel4 rd_sel5 rd_sel6 rd_sel7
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

.save v(clk) v(run) v(equalize) v(xphase.read) v(xphase.hold) v(xphase.rdlatch) v(xphase.xslice1.wl)
+ v(wr0) v(wr1) v(wr2) v(wr3) v(wr4) v(wr5) v(wr6) v(wr7)
+ v(rd0) v(rd1) v(rd2) v(rd3) v(rd4) v(rd5) v(rd6) v(rd7)
+ v(wr_sel0) v(wr_sel1) v(wr_sel2) v(wr_sel3) v(wr_sel4) v(wr_sel5) v(wr_sel6) v(wr_sel7)
+ v(rd_sel0) v(rd_sel1) v(rd_sel2) v(rd_sel3) v(rd_sel4) v(rd_sel5) v(rd_sel6) v(rd_sel7)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* one record a duty
foreach duty 50 25 75
  set record = phase.txt
  if $duty = 25
    alterparam high=10n
    reset
    set record = phase_duty_25.txt
  end
  if $duty = 75
    alterparam high=30n
    reset
    set record = phase_duty_75.txt
  end
  tran 0.01n 340n 0 0.05n
  let read = v(xphase.read)
  let hold = v(xphase.hold)
  let rdlatch = v(xphase.rdlatch)
  let write_latch = v(xphase.xslice1.wl)
  wrdata $record clk run equalize read hold rdlatch write_latch wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7
  + rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 wr_sel0 wr_sel1 wr_sel2 wr_sel3 wr_sel4 wr_sel5 wr_sel6 wr_sel7
  + rd_sel0 rd_sel1 rd_sel2 rd_sel3 rd_sel4 rd_sel5 rd_sel6 rd_sel7
end
.endc
.end
