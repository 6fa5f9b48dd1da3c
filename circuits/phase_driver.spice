* Phase generator and gate drivers for the delay line
.subckt phase_driver VDD VSS CLK RUN WR_SEL0 WR_SEL1 WR_SEL2 WR_SEL3 WR_SEL4 WR_SEL5 WR_SEL6 WR_SEL7 RD_SEL0 RD_SEL1 RD_SEL2 RD_SEL3 RD_SEL4 RD_SEL5 RD_SEL6 RD_SEL7 WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 EQ

* PMOS sit at L = 0.25 (0.18 on the edge path), because minimum-length PMOS leak about
* 30 nA each at ff_hot and the phase driver must idle at leakage in power-down.

* clock gate
XMNGATEA CLKN CLK GATE_S VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ first gate, so nothing toggles while RUN is low
XMNGATEB GATE_S RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPGATEA CLKN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPGATEB CLKN RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* rising-edge pulse
XMNPD1 PD1 CLKN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPPD1 PD1 CLKN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNPD2 PD2 PD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 2.5 ns of pulse, well past the slot latch set
XMPPD2 PD2 PD1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNPD3 PD3 PD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPPD3 PD3 PD2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNPD4 PD4 PD3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPPD4 PD4 PD3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNPD5 CLKD PD4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPPD5 CLKD PD4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNEDGEA EDGE CLKN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the eight write gates directly
XMNEDGEB EDGE CLKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPEDGEB EDGE_S CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMPEDGEA EDGE CLKN EDGE_S VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.18 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMNEDGEN EDGEN EDGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPEDGEN EDGEN EDGE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* slot latch
* Set at the rising edge and cleared from the end of the delay chain, so only rising edges set timing.
XMNSLOTA SLOT EDGEN SLOT_S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the chain and the write gates
XMNSLOTB SLOT_S SLOTN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPSLOTA SLOT EDGEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSLOTB SLOT SLOTN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNSLOTNA SLOTN S9 SLOTN_S VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNSLOTNB SLOTN_S SLOT VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPSLOTNA SLOTN S9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPSLOTNB SLOTN SLOT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* delay chain
* Long-channel inverters set about 1.2 ns a stage and track each other over corners.
XMNC1 S1 SLOT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stage delay
XMPC1 S1 SLOT VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC2 S2 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC2 S2 S1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC3 S3 S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC3 S3 S2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC4 S4 S3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC4 S4 S3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC5 S5 S4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC5 S5 S4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC6 S6 S5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC6 S6 S5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC7 S7 S6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC7 S7 S6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC8 S8 S7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC8 S8 S7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC9 S9 S8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC9 S9 S8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* equalize phase
* The series PMOS must lift EQ to the rail well before S2 starts to rise, or EQ peaks short of
* VDD at ss_cold. The device on S2 is on in power-down, so it can be short; the one on SLOTN is
* off there and keeps L = 0.25 for leakage.
XMNEQA EQ SLOTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNEQB EQ S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ ends EQ early on the slow S2 edge
XMPEQB EQ_S S2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gate area as before, light on S2
XMPEQA EQ SLOTN EQ_S VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* read phase
XMNREADA READ S3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ sixteen gate loads
XMNREADB READ S6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPREADB READ_S S6 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPREADA READ S3 READ_S VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Held read window, from the read phase to the next rising edge. A read cell that is not
* written in the same slot keeps its switch closed through it, so the hold capacitor stays on
* the bus and the bus never samples its own kT/C. HOLD = NOT(S3 AND SLOT OR EDGE).
XMNHOLDA HOLD_S S3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ eight gate loads
XMNHOLDB HOLD SLOT HOLD_S VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNHOLDE HOLD EDGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPHOLDA HOLD_T S3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMPHOLDB HOLD_T SLOT VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMPHOLDE HOLD EDGE HOLD_T VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* Select window, RDLATCH = S3 AND SLOT OR NOT RUN, for the read and the write selects alike. It
* opens after the edge pulse has pulled HOLD low, so the old cell's held read has ended before the
* latched select moves, and it closes with S3, about 0.2 ns before READ rises. The selects leave
* the sequencer on the falling edge, so a clock high for longer than the window (about 6 ns) keeps
* them still while it is open. It stays open while RUN is low, because HOLD is high then and a
* stale select would keep a read switch closed in power-down.
XMNWINA WINDOWN S3 WINDOW_S VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMNWINB WINDOW_S SLOT VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMPWINA WINDOWN S3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPWINB WINDOWN SLOT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNLATA RDLATCH WINDOWN LATCH_S VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sixteen pass gates
XMNLATB LATCH_S RUN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMPLATA RDLATCH WINDOWN VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMPLATB RDLATCH RUN VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMNLATN RDLATCHN RDLATCH VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMPLATN RDLATCHN RDLATCH VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* cells, one slice each
XSLICE0 VDD VSS READ HOLD EDGE SLOT RDLATCH RDLATCHN WR_SEL0 RD_SEL0 WR0 RD0 phase_slice
XSLICE1 VDD VSS READ HOLD EDGE SLOT RDLATCH RDLATCHN WR_SEL1 RD_SEL1 WR1 RD1 phase_slice
XSLICE2 VDD VSS READ HOLD EDGE SLOT RDLATCH RDLATCHN WR_SEL2 RD_SEL2 WR2 RD2 phase_slice
XSLICE3 VDD VSS READ HOLD EDGE SLOT RDLATCH RDLATCHN WR_SEL3 RD_SEL3 WR3 RD3 phase_slice
XSLICE4 VDD VSS READ HOLD EDGE SLOT RDLATCH RDLATCHN WR_SEL4 RD_SEL4 WR4 RD4 phase_slice
XSLICE5 VDD VSS READ HOLD EDGE SLOT RDLATCH RDLATCHN WR_SEL5 RD_SEL5 WR5 RD5 phase_slice
XSLICE6 VDD VSS READ HOLD EDGE SLOT RDLATCH RDLATCHN WR_SEL6 RD_SEL6 WR6 RD6 phase_slice
XSLICE7 VDD VSS READ HOLD EDGE SLOT RDLATCH RDLATCHN WR_SEL7 RD_SEL7 WR7 RD7 phase_slice
.ends phase_driver

* Gate drivers of one cell: latched write and read selects, write gate, read gate
.subckt phase_slice VDD VSS READ HOLD EDGE SLOT RDLATCH RDLATCHN WR_SEL RD_SEL WR RD

* Write select latch, open in the select window while SLOT keeps the write gate shut. Open in the
* read phase instead, it took the next slot's select whenever the clock was high for less than
* about 11.5 ns, and every cell was written a slot early.
XMNT WL RDLATCH WR_SEL VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPT WL RDLATCHN WR_SEL VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L above minimum for leakage
XMNWL WLN WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPWL WLN WL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNWK WL WLN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, at least 5:1 weaker than the pass gate with mismatch at ss_cold
XMPWK WL WLN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Read select latch, open from the edge to the read phase. A select that moves while the old
* cell's held read is still closed (a lagging clock in a group) waits for the window, so the new
* cell never opens onto the old sample. The latch is dynamic: RL holds the select on the read
* gate's inputs, at most one slot before the window refreshes it, and while RUN is low the pass
* gate stays on. A keeper and its inverter would add 32 devices to the phase driver.
XMNRT RL RDLATCH RD_SEL VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPRT RL RDLATCHN RD_SEL VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L above minimum for leakage

* write gate, a NOR of edge, slot and latched select
XMNWE WR EDGE VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ the edge pulse closes the write switch at once
XMNWS WR SLOT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNWX WR WLN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPWX WP WLN VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMPWE WQ EDGE WP VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMPWS WR SLOT WQ VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* Read gate, RDN = NOT(RL AND (READ OR HOLD AND WLN)), then the driver. A cell that is
* written in this slot (code 7) opens at the end of the read phase, before its write.
XMNRDA RDN READ RD_S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNRDH RDN HOLD RD_H VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNRDW RD_H WLN RD_S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNRDB RD_S RL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPRDA RD_T READ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPRDH RDN HOLD RD_T VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPRDW RDN WLN RD_T VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPRDB RDN RL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNRD RD RDN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPRD RD RDN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends phase_slice
