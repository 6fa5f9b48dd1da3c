* kutbeam group spread: one channel's gain at 6 MHz from IN to its share on the summing bus
* gain_db is the LNA's gain from an .ac plus cell 0's from a short transient, and each mismatch
* draw stands for one channel of a group.
.include transducer.spice
.include ../circuits/bias_mirror.spice
.include ../circuits/lna.spice
.include ../circuits/wake_switch.spice
.include ../circuits/delay_core.spice

VDD vdd 0 {vdd}
VREF reference_supply 0 {vdd}
IBIAS reference_supply ibias 10u
VPD pd 0 0

* LNA as in the channel core, wake switch open
VWAKE wake_n 0 {vdd}
VSRC src 0 dc 0 ac 1
XSOURCE src in 0 transducer
XBIAS vdd 0 ibias pd bias ivi bias_mirror
XLNA vdd 0 in outp outn gate_rep bias lna
XWAKE in gate_rep bias wake_n vdd 0 wake_switch
* the V/I tail diode that channel 1's IVI feeds (lna_noise parks it alike)
XDIODE ivi ivi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* channel_core's route estimates on the LNA's input, bias line and outputs
CWIRE_IN in 0 20f
CWIRE_BIAS bias 0 20f
CWIRE_OUTP outp 0 30f
CWIRE_OUTN outn 0 30f

* drawn core, cell 0 written and read
XCORE inp inn busp busn wr0 0 0 0 0 0 0 0 rd0 0 0 0 0 0 0 0 eq 0 delay_core

* The write pair hangs on the LNA for the .ac (the links) and on sources for the transient (the
* drivers); the .control swaps the two. The drivers hold the LNA's own quiet outputs, with a test
* level on INP alone, because the replica half carries no signal: +level for the first write,
* -level for the second, the step lying between them while the write switch is off.
.param level=20m
RLINKP outp inp 1m
RLINKN outn inn 1m
VLEVEL level 0 pwl(0 {level} 41.5n {level} 42n {-level})
BDRVP drvp 0 V = v(outp) + v(level)
BDRVN drvn 0 V = v(outn)
RDRVP drvp inp 1T
RDRVN drvn inn 1T

* Gates, with the phase driver's timing and edges at tt (benches/phase.spice): WR falls 0.25 ns
* after the clock edge in 0.13 ns and rises in 1.2 ns, EQ opens 0.6 to 2.9 ns after the edge, and
* RD rises 4.3 ns after it and is held until just after the next edge, as at codes 0 to 6; RD and
* EQ take 0.25 to 0.5 ns. Notional edges stand at 0.7, 40.7, 52.7 and 92.7 ns: cell 0 tracks from
* the operating point and samples at the first edge, is read through a 40 ns slot, tracks again
* for a slot cut to 12 ns (its write settles in 5 ns at ss_cold: a 30 ns write gives the same to
* 0.001 dB), samples at 52.7 ns and is read through a last 40 ns slot. The bus is sampled 0.2 ns
* before each read slot's end, at 40.5 and 92.5 ns.
VWR wr0 0 pwl(0 {vdd} 0.95n {vdd} 1.08n 0 42n 0 43.2n {vdd} 52.95n {vdd} 53.08n 0)
VRD rd0 0 pwl(0 0 5n 0 5.45n {vdd} 41.25n {vdd} 41.5n 0 57n 0 57.45n {vdd} 93.25n {vdd} 93.5n 0)
VEQ eq 0 pwl(0 0 1.3n 0 1.8n {vdd} 3.1n {vdd} 3.6n 0 53.3n 0 53.8n {vdd} 55.1n {vdd} 55.6n 0)

* Summing bus beyond this core, a side (nine cores' buses, one V/I input and the route, about
* 530 fF, of which this core's own 30.3 to 31.3 fF comes from its extraction):
*   the other eight cores' buses, 8 x 31 fF, 248 fF
*   the V/I converter's input, 3 fF
*   the paired route across the tile, 1,600 um at 0.15 fF/um, 240 fF (kutbeam_group.spice)
CBUSP busp 0 491f
CBUSN busn 0 491f
* In each read slot the other eight channels' selected cells are read at once, so their hold
* capacitors share the bus too: one channel's share is C/(9C + Cbus), about 1/11 (-20.8 dB) with
* the hold nodes' wiring. They stand as one lumped cell a side, written to the LNA outputs' common
* mode and switched with cell 0's gates, and their cores' equalize switches reset the bus with
* this core's own.
BCM cm 0 V = (v(outp) + v(outn)) / 2
XOTHERS cm cm busp busn wr0 rd0 eq 0 other_cells

.subckt other_cells INP INN BUSP BUSN WR RD EQ VSS
* eight channels' write switches, hold capacitors and read switches, sized as in delay_cell
XMWP INP WR CAPP VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=8
XMWN INN WR CAPN VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=8
XCP CAPP VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=16
XCN CAPN VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m=16
* the drawn core's hold-node wiring, 29.5 to 30.3 fF a node (core_caps.py), 8 x 30 fF
CWP CAPP VSS 240f
CWN CAPN VSS 240f
XMRP CAPP RD BUSP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMRN CAPN RD BUSN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMEQ BUSP EQ BUSN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
.ends other_cells

* The bus starts where the group's reads keep it, at the cells' common mode: a conductance to it
* for the first half nanosecond, none after. Read from a bus left at its leakage level, a charge-
* shared step of half a volt would turn the halves' capacitance mismatch into a differential error.
BPREP busp 0 I = (time < 0.5n ? 1m : 0) * (v(busp) - v(cm))
BPREN busn 0 I = (time < 0.5n ? 1m : 0) * (v(busn) - v(cm))

.save v(vdd) v(level) v(in) v(outp) v(outn) v(inp) v(inn) v(busp) v(busn)
.option reltol=1e-4

.control
set num_threads=1

* LNA at 6 MHz, with cell 0 tracking at the operating point
op
let lna_cm_v = (v(outp) + v(outn)) / 2
set cm = "$&lna_cm_v"
ac lin 1 6meg 6meg
let lna_gain_db = db(mag((v(outp) - v(outn)) / v(in)))
set lna_db = "$&lna_gain_db"

* cell 0 from the drivers
alter rlinkp = 1e12
alter rlinkn = 1e12
alter rdrvp = 1e-3
alter rdrvn = 1e-3
tran 0.05n 92.6n 0 0.5n
let bus = v(busp) - v(busn)
let written = v(inp) - v(inn)
let bus1 = 1
let bus2 = 1
let early1 = 1
let early2 = 1
let written1 = 0
let written2 = 0
meas tran written1 find written at=0.9n
meas tran written2 find written at=52.6n
meas tran early1 find bus at=38.5n
meas tran bus1 find bus at=40.5n
meas tran early2 find bus at=90.5n
meas tran bus2 find bus at=92.5n
* Each measure is checked: the two writes 40 mV apart (twice the level), and each read settled on
* the bus, within 0.1% of the step between the two reads over its last 2 ns.
let step = bus1 - bus2
let found = (abs(written1 - written2 - 0.04) lt 1e-4) and (step gt 0)
let found = found and (abs(bus1 - early1) lt 1e-3 * step) and (abs(bus2 - early2) lt 1e-3 * step)
if found
  let cell_gain_db = db(step / (written1 - written2))
  let gain_db = $lna_db + cell_gain_db
  echo "gain_db = $&gain_db"
  echo "lna_gain_db = $lna_db"
  echo "cell_gain_db = $&cell_gain_db"
  echo "lna_cm_v = $cm"
else
  echo "spread: cell 0 was not written and read as planned:"
  echo "spread: written $&written1 $&written2, bus $&early1 $&bus1 $&early2 $&bus2"
end
.endc
.end
