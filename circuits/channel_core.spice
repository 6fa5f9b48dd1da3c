* Channel core: the receive channel without its V/I converter. The single channel adds one
* converter (kutbeam_analog in kutbeam.spice); the nine-channel group ties nine cores' read buses
* into one summing bus and adds one converter biased from channel 1's IVI (kutbeam_group.spice).
.include bias_mirror.spice
.include lna.spice
.include wake_switch.spice
.include phase_driver.spice
.include delay_core.spice

.subckt channel_core VDD VSS IN IBIAS CLK PD RUN WAKE_N WR_SEL0 WR_SEL1 WR_SEL2 WR_SEL3 WR_SEL4 WR_SEL5 WR_SEL6 WR_SEL7 RD_SEL0 RD_SEL1 RD_SEL2 RD_SEL3 RD_SEL4 RD_SEL5 RD_SEL6 RD_SEL7 IVI
+ OUTP OUTN BUSP BUSN

* front end; IVI is the bias mirror's 10 uA sink for a V/I converter's tail diode, left open
* (drawing nothing) where no converter is attached
XBIAS VDD VSS IBIAS PD BIAS IVI bias_mirror
XLNA VDD VSS IN OUTP OUTN GATE_REP BIAS lna
XWAKE IN GATE_REP BIAS WAKE_N VDD VSS wake_switch

* delay line
XPHASE VDD VSS CLK RUN WR_SEL0 WR_SEL1 WR_SEL2 WR_SEL3 WR_SEL4 WR_SEL5 WR_SEL6 WR_SEL7 RD_SEL0 RD_SEL1 RD_SEL2 RD_SEL3 RD_SEL4 RD_SEL5 RD_SEL6 RD_SEL7 WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 EQ phase_driver
XCORE OUTP OUTN BUSP BUSN WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 EQ VSS delay_core

* Estimated loads of the routes inside the core outside the drawn delay core (input, bias line,
* LNA to core, phase driver to core). The core's own wiring comes from its extraction; the read
* bus's route beyond the core belongs to whatever the core is placed in.
CWIRE_IN IN VSS 20f
CWIRE_BIAS BIAS VSS 20f
CWIRE_OUTP OUTP VSS 30f
CWIRE_OUTN OUTN VSS 30f
CWIRE_EQ EQ VSS 5f
CWIRE_WR0 WR0 VSS 5f
CWIRE_RD0 RD0 VSS 5f
CWIRE_WR1 WR1 VSS 5f
CWIRE_RD1 RD1 VSS 5f
CWIRE_WR2 WR2 VSS 5f
CWIRE_RD2 RD2 VSS 5f
CWIRE_WR3 WR3 VSS 5f
CWIRE_RD3 RD3 VSS 5f
CWIRE_WR4 WR4 VSS 5f
CWIRE_RD4 RD4 VSS 5f
CWIRE_WR5 WR5 VSS 5f
CWIRE_RD5 RD5 VSS 5f
CWIRE_WR6 WR6 VSS 5f
CWIRE_RD6 RD6 VSS 5f
CWIRE_WR7 WR7 VSS 5f
CWIRE_RD7 RD7 VSS 5f
.ends channel_core
