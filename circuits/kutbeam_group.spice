* kutbeam nine-channel group: nine channel cores on one summing bus, one V/I converter and the
* group sequencer, with estimated routes across the 3 x 3 tile (200 um element pitch)
.include channel_core.spice
.include group_sequencer.spice
.include vi_converter.spice

.subckt kutbeam_group VDD VSS IN1 IN2 IN3 IN4 IN5 IN6 IN7 IN8 IN9
+ IBIAS1 IBIAS2 IBIAS3 IBIAS4 IBIAS5 IBIAS6 IBIAS7 IBIAS8 IBIAS9
+ CLK RST_N PD SDI SHIFT LOAD SDO IOUTP IOUTN

* logic
XSEQ CLKS RST_N PD SDI SHIFT LOAD SDO WR_SEL0 WR_SEL1 WR_SEL2 WR_SEL3 WR_SEL4 WR_SEL5 WR_SEL6 WR_SEL7 RUN WAKE_N
+ RD1_SEL0 RD1_SEL1 RD1_SEL2 RD1_SEL3 RD1_SEL4 RD1_SEL5 RD1_SEL6 RD1_SEL7
+ RD2_SEL0 RD2_SEL1 RD2_SEL2 RD2_SEL3 RD2_SEL4 RD2_SEL5 RD2_SEL6 RD2_SEL7
+ RD3_SEL0 RD3_SEL1 RD3_SEL2 RD3_SEL3 RD3_SEL4 RD3_SEL5 RD3_SEL6 RD3_SEL7
+ RD4_SEL0 RD4_SEL1 RD4_SEL2 RD4_SEL3 RD4_SEL4 RD4_SEL5 RD4_SEL6 RD4_SEL7
+ RD5_SEL0 RD5_SEL1 RD5_SEL2 RD5_SEL3 RD5_SEL4 RD5_SEL5 RD5_SEL6 RD5_SEL7
+ RD6_SEL0 RD6_SEL1 RD6_SEL2 RD6_SEL3 RD6_SEL4 RD6_SEL5 RD6_SEL6 RD6_SEL7
+ RD7_SEL0 RD7_SEL1 RD7_SEL2 RD7_SEL3 RD7_SEL4 RD7_SEL5 RD7_SEL6 RD7_SEL7
+ RD8_SEL0 RD8_SEL1 RD8_SEL2 RD8_SEL3 RD8_SEL4 RD8_SEL5 RD8_SEL6 RD8_SEL7
+ RD9_SEL0 RD9_SEL1 RD9_SEL2 RD9_SEL3 RD9_SEL4 RD9_SEL5 RD9_SEL6 RD9_SEL7 group_sequencer

* Channel cores. Each reads onto its own tap of the summing bus (SP1..SP9, SN1..SN9) and takes CLK
* from its own tap of the clock spine (CK1..CK9). Only channel 1's IVI feeds the converter; the
* other eight bias mirrors' V/I outputs stay open and draw nothing.
XCH1 VDD VSS IN1 IBIAS1 CK1 PD RUN WAKE_N WR_SEL0 WR_SEL1 WR_SEL2 WR_SEL3 WR_SEL4 WR_SEL5 WR_SEL6 WR_SEL7
+ RD1_SEL0 RD1_SEL1 RD1_SEL2 RD1_SEL3 RD1_SEL4 RD1_SEL5 RD1_SEL6 RD1_SEL7 IVI OUTP1 OUTN1 SP1 SN1 channel_core
XCH2 VDD VSS IN2 IBIAS2 CK2 PD RUN WAKE_N WR_SEL0 WR_SEL1 WR_SEL2 WR_SEL3 WR_SEL4 WR_SEL5 WR_SEL6 WR_SEL7
+ RD2_SEL0 RD2_SEL1 RD2_SEL2 RD2_SEL3 RD2_SEL4 RD2_SEL5 RD2_SEL6 RD2_SEL7 IVI_OPEN2 OUTP2 OUTN2 SP2 SN2 channel_core
XCH3 VDD VSS IN3 IBIAS3 CK3 PD RUN WAKE_N WR_SEL0 WR_SEL1 WR_SEL2 WR_SEL3 WR_SEL4 WR_SEL5 WR_SEL6 WR_SEL7
+ RD3_SEL0 RD3_SEL1 RD3_SEL2 RD3_SEL3 RD3_SEL4 RD3_SEL5 RD3_SEL6 RD3_SEL7 IVI_OPEN3 OUTP3 OUTN3 SP3 SN3 channel_core
XCH4 VDD VSS IN4 IBIAS4 CK4 PD RUN WAKE_N WR_SEL0 WR_SEL1 WR_SEL2 WR_SEL3 WR_SEL4 WR_SEL5 WR_SEL6 WR_SEL7
+ RD4_SEL0 RD4_SEL1 RD4_SEL2 RD4_SEL3 RD4_SEL4 RD4_SEL5 RD4_SEL6 RD4_SEL7 IVI_OPEN4 OUTP4 OUTN4 SP4 SN4 channel_core
XCH5 VDD VSS IN5 IBIAS5 CK5 PD RUN WAKE_N WR_SEL0 WR_SEL1 WR_SEL2 WR_SEL3 WR_SEL4 WR_SEL5 WR_SEL6 WR_SEL7
+ RD5_SEL0 RD5_SEL1 RD5_SEL2 RD5_SEL3 RD5_SEL4 RD5_SEL5 RD5_SEL6 RD5_SEL7 IVI_OPEN5 OUTP5 OUTN5 SP5 SN5 channel_core
XCH6 VDD VSS IN6 IBIAS6 CK6 PD RUN WAKE_N WR_SEL0 WR_SEL1 WR_SEL2 WR_SEL3 WR_SEL4 WR_SEL5 WR_SEL6 WR_SEL7
+ RD6_SEL0 RD6_SEL1 RD6_SEL2 RD6_SEL3 RD6_SEL4 RD6_SEL5 RD6_SEL6 RD6_SEL7 IVI_OPEN6 OUTP6 OUTN6 SP6 SN6 channel_core
XCH7 VDD VSS IN7 IBIAS7 CK7 PD RUN WAKE_N WR_SEL0 WR_SEL1 WR_SEL2 WR_SEL3 WR_SEL4 WR_SEL5 WR_SEL6 WR_SEL7
+ RD7_SEL0 RD7_SEL1 RD7_SEL2 RD7_SEL3 RD7_SEL4 RD7_SEL5 RD7_SEL6 RD7_SEL7 IVI_OPEN7 OUTP7 OUTN7 SP7 SN7 channel_core
XCH8 VDD VSS IN8 IBIAS8 CK8 PD RUN WAKE_N WR_SEL0 WR_SEL1 WR_SEL2 WR_SEL3 WR_SEL4 WR_SEL5 WR_SEL6 WR_SEL7
+ RD8_SEL0 RD8_SEL1 RD8_SEL2 RD8_SEL3 RD8_SEL4 RD8_SEL5 RD8_SEL6 RD8_SEL7 IVI_OPEN8 OUTP8 OUTN8 SP8 SN8 channel_core
XCH9 VDD VSS IN9 IBIAS9 CK9 PD RUN WAKE_N WR_SEL0 WR_SEL1 WR_SEL2 WR_SEL3 WR_SEL4 WR_SEL5 WR_SEL6 WR_SEL7
+ RD9_SEL0 RD9_SEL1 RD9_SEL2 RD9_SEL3 RD9_SEL4 RD9_SEL5 RD9_SEL6 RD9_SEL7 IVI_OPEN9 OUTP9 OUTN9 SP9 SN9 channel_core

* one V/I converter on the summing bus, beside channel 1
XVI VDD VSS SP1 SN1 IVI PD IOUTP IOUTN vi_converter

* Summing bus: a paired route through the nine cores in a serpentine, eight 200 um runs, 1,600 um
* in all, with a VSS line between its nets and outer shields. At about 0.15 fF/um a side that is
* 240 fF a side, the route's budget, lumped at the taps (30 fF inside, 15 fF at the ends); 0.3 um
* of met3 gives about 30 ohm a run.
CBUSP1 SP1 VSS 15f
CBUSP2 SP2 VSS 30f
CBUSP3 SP3 VSS 30f
CBUSP4 SP4 VSS 30f
CBUSP5 SP5 VSS 30f
CBUSP6 SP6 VSS 30f
CBUSP7 SP7 VSS 30f
CBUSP8 SP8 VSS 30f
CBUSP9 SP9 VSS 15f
CBUSN1 SN1 VSS 15f
CBUSN2 SN2 VSS 30f
CBUSN3 SN3 VSS 30f
CBUSN4 SN4 VSS 30f
CBUSN5 SN5 VSS 30f
CBUSN6 SN6 VSS 30f
CBUSN7 SN7 VSS 30f
CBUSN8 SN8 VSS 30f
CBUSN9 SN9 VSS 15f
RBUSP1 SP1 SP2 30
RBUSP2 SP2 SP3 30
RBUSP3 SP3 SP4 30
RBUSP4 SP4 SP5 30
RBUSP5 SP5 SP6 30
RBUSP6 SP6 SP7 30
RBUSP7 SP7 SP8 30
RBUSP8 SP8 SP9 30
RBUSN1 SN1 SN2 30
RBUSN2 SN2 SN3 30
RBUSN3 SN3 SN4 30
RBUSN4 SN4 SN5 30
RBUSN5 SN5 SN6 30
RBUSN6 SN6 SN7 30
RBUSN7 SN7 SN8 30
RBUSN8 SN8 SN9 30

* Clock spine: CLK enters at the sequencer beside channel 1 and runs past the nine phase drivers,
* 200 um of 0.6 um met2 a tap (about 40 ohm, 30 fF with its shields); the spine's far end lags
* the near end by tens of ps, well inside the 0.5 ns the phase drivers' EQ-to-RD margin allows.
RCK0 CLK CLKS 10
RCK1 CLKS CK1 40
CCK1 CK1 VSS 30f
RCK2 CK1 CK2 40
CCK2 CK2 VSS 30f
RCK3 CK2 CK3 40
CCK3 CK3 VSS 30f
RCK4 CK3 CK4 40
CCK4 CK4 VSS 30f
RCK5 CK4 CK5 40
CCK5 CK5 VSS 30f
RCK6 CK5 CK6 40
CCK6 CK6 VSS 30f
RCK7 CK6 CK7 40
CCK7 CK7 VSS 30f
RCK8 CK7 CK8 40
CCK8 CK8 VSS 30f
RCK9 CK8 CK9 40
CCK9 CK9 VSS 30f
CCKS CLKS VSS 10f

* Routes from the sequencer, up to 600 um at 0.2 fF/um each as its SDC takes them, and PD's across
* the tile. The bridges drive them as ideal sources, so these loads only stand for the routes.
CWIRE_WR_SEL0 WR_SEL0 VSS 120f
CWIRE_WR_SEL1 WR_SEL1 VSS 120f
CWIRE_WR_SEL2 WR_SEL2 VSS 120f
CWIRE_WR_SEL3 WR_SEL3 VSS 120f
CWIRE_WR_SEL4 WR_SEL4 VSS 120f
CWIRE_WR_SEL5 WR_SEL5 VSS 120f
CWIRE_WR_SEL6 WR_SEL6 VSS 120f
CWIRE_WR_SEL7 WR_SEL7 VSS 120f
CWIRE_RUN RUN VSS 120f
CWIRE_WAKE_N WAKE_N VSS 120f
CWIRE_PD PD VSS 240f
CWIRE_RD1_SEL0 RD1_SEL0 VSS 120f
CWIRE_RD1_SEL1 RD1_SEL1 VSS 120f
CWIRE_RD1_SEL2 RD1_SEL2 VSS 120f
CWIRE_RD1_SEL3 RD1_SEL3 VSS 120f
CWIRE_RD1_SEL4 RD1_SEL4 VSS 120f
CWIRE_RD1_SEL5 RD1_SEL5 VSS 120f
CWIRE_RD1_SEL6 RD1_SEL6 VSS 120f
CWIRE_RD1_SEL7 RD1_SEL7 VSS 120f
CWIRE_RD2_SEL0 RD2_SEL0 VSS 120f
CWIRE_RD2_SEL1 RD2_SEL1 VSS 120f
CWIRE_RD2_SEL2 RD2_SEL2 VSS 120f
CWIRE_RD2_SEL3 RD2_SEL3 VSS 120f
CWIRE_RD2_SEL4 RD2_SEL4 VSS 120f
CWIRE_RD2_SEL5 RD2_SEL5 VSS 120f
CWIRE_RD2_SEL6 RD2_SEL6 VSS 120f
CWIRE_RD2_SEL7 RD2_SEL7 VSS 120f
CWIRE_RD3_SEL0 RD3_SEL0 VSS 120f
CWIRE_RD3_SEL1 RD3_SEL1 VSS 120f
CWIRE_RD3_SEL2 RD3_SEL2 VSS 120f
CWIRE_RD3_SEL3 RD3_SEL3 VSS 120f
CWIRE_RD3_SEL4 RD3_SEL4 VSS 120f
CWIRE_RD3_SEL5 RD3_SEL5 VSS 120f
CWIRE_RD3_SEL6 RD3_SEL6 VSS 120f
CWIRE_RD3_SEL7 RD3_SEL7 VSS 120f
CWIRE_RD4_SEL0 RD4_SEL0 VSS 120f
CWIRE_RD4_SEL1 RD4_SEL1 VSS 120f
CWIRE_RD4_SEL2 RD4_SEL2 VSS 120f
CWIRE_RD4_SEL3 RD4_SEL3 VSS 120f
CWIRE_RD4_SEL4 RD4_SEL4 VSS 120f
CWIRE_RD4_SEL5 RD4_SEL5 VSS 120f
CWIRE_RD4_SEL6 RD4_SEL6 VSS 120f
CWIRE_RD4_SEL7 RD4_SEL7 VSS 120f
CWIRE_RD5_SEL0 RD5_SEL0 VSS 120f
CWIRE_RD5_SEL1 RD5_SEL1 VSS 120f
CWIRE_RD5_SEL2 RD5_SEL2 VSS 120f
CWIRE_RD5_SEL3 RD5_SEL3 VSS 120f
CWIRE_RD5_SEL4 RD5_SEL4 VSS 120f
CWIRE_RD5_SEL5 RD5_SEL5 VSS 120f
CWIRE_RD5_SEL6 RD5_SEL6 VSS 120f
CWIRE_RD5_SEL7 RD5_SEL7 VSS 120f
CWIRE_RD6_SEL0 RD6_SEL0 VSS 120f
CWIRE_RD6_SEL1 RD6_SEL1 VSS 120f
CWIRE_RD6_SEL2 RD6_SEL2 VSS 120f
CWIRE_RD6_SEL3 RD6_SEL3 VSS 120f
CWIRE_RD6_SEL4 RD6_SEL4 VSS 120f
CWIRE_RD6_SEL5 RD6_SEL5 VSS 120f
CWIRE_RD6_SEL6 RD6_SEL6 VSS 120f
CWIRE_RD6_SEL7 RD6_SEL7 VSS 120f
CWIRE_RD7_SEL0 RD7_SEL0 VSS 120f
CWIRE_RD7_SEL1 RD7_SEL1 VSS 120f
CWIRE_RD7_SEL2 RD7_SEL2 VSS 120f
CWIRE_RD7_SEL3 RD7_SEL3 VSS 120f
CWIRE_RD7_SEL4 RD7_SEL4 VSS 120f
CWIRE_RD7_SEL5 RD7_SEL5 VSS 120f
CWIRE_RD7_SEL6 RD7_SEL6 VSS 120f
CWIRE_RD7_SEL7 RD7_SEL7 VSS 120f
CWIRE_RD8_SEL0 RD8_SEL0 VSS 120f
CWIRE_RD8_SEL1 RD8_SEL1 VSS 120f
CWIRE_RD8_SEL2 RD8_SEL2 VSS 120f
CWIRE_RD8_SEL3 RD8_SEL3 VSS 120f
CWIRE_RD8_SEL4 RD8_SEL4 VSS 120f
CWIRE_RD8_SEL5 RD8_SEL5 VSS 120f
CWIRE_RD8_SEL6 RD8_SEL6 VSS 120f
CWIRE_RD8_SEL7 RD8_SEL7 VSS 120f
CWIRE_RD9_SEL0 RD9_SEL0 VSS 120f
CWIRE_RD9_SEL1 RD9_SEL1 VSS 120f
CWIRE_RD9_SEL2 RD9_SEL2 VSS 120f
CWIRE_RD9_SEL3 RD9_SEL3 VSS 120f
CWIRE_RD9_SEL4 RD9_SEL4 VSS 120f
CWIRE_RD9_SEL5 RD9_SEL5 VSS 120f
CWIRE_RD9_SEL6 RD9_SEL6 VSS 120f
CWIRE_RD9_SEL7 RD9_SEL7 VSS 120f

* the converter's bias line from channel 1
CWIRE_IVI IVI VSS 10f
.ends kutbeam_group
