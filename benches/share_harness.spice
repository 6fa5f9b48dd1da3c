* One channel's LNA and cell 0 of the drawn core on the group's summing-bus load, shared by the
* spread and muted testbenches. Each adds the other eight channels' cells and its own .control.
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
* the hold nodes' wiring. Each testbench adds them as lumped cells (other_cells, cells channels
* each), switched with cell 0's gates, and their cores' equalize switches reset the bus with this
* core's own. BCM gives the LNA outputs' common mode to write them with.
BCM cm 0 V = (v(outp) + v(outn)) / 2

.subckt other_cells INP INN BUSP BUSN WR RD EQ VSS cells=8
* write switches, hold capacitors and read switches of a channel each, sized as in delay_cell
XMWP INP WR CAPP VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={cells}
XMWN INN WR CAPN VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={cells}
XCP CAPP VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m={2 * cells}
XCN CAPN VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76 m={2 * cells}
* the drawn core's hold-node wiring, 29.5 to 30.3 fF a node (core_caps.py), 30 fF a channel
CWP CAPP VSS {30f * cells}
CWN CAPN VSS {30f * cells}
XMRP CAPP RD BUSP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={cells}
XMRN CAPN RD BUSN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={cells}
XMEQ BUSP EQ BUSN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={cells}
.ends other_cells

* The bus starts where the group's reads keep it, at the cells' common mode: a conductance to it
* for the first half nanosecond, none after. Read from a bus left at its leakage level, a charge-
* shared step of half a volt would turn the halves' capacitance mismatch into a differential error.
BPREP busp 0 I = (time < 0.5n ? 1m : 0) * (v(busp) - v(cm))
BPREN busn 0 I = (time < 0.5n ? 1m : 0) * (v(busn) - v(cm))

.option reltol=1e-4
