* kutbeam receive channel: blocks wired, with estimated wire loads
.include bias_mirror.spice
.include lna.spice
.include wake_switch.spice
.include sequencer.spice
.include phase_driver.spice
.include delay_core.spice
.include vi_converter.spice

.subckt kutbeam VDD VSS IN IBIAS CLK PD D2 D1 D0 IOUTP IOUTN
XSEQ CLK PD D2 D1 D0 WR_SEL0 WR_SEL1 WR_SEL2 WR_SEL3 WR_SEL4 WR_SEL5 WR_SEL6 WR_SEL7 RD_SEL0 RD_SEL1 RD_SEL2 RD_SEL3 RD_SEL4 RD_SEL5 RD_SEL6 RD_SEL7 RUN WAKE_N sequencer
XANALOG VDD VSS IN IBIAS CLK PD RUN WAKE_N WR_SEL0 WR_SEL1 WR_SEL2 WR_SEL3 WR_SEL4 WR_SEL5 WR_SEL6 WR_SEL7 RD_SEL0 RD_SEL1 RD_SEL2 RD_SEL3 RD_SEL4 RD_SEL5 RD_SEL6 RD_SEL7 IOUTP IOUTN OUTP OUTN BUSP BUSN kutbeam_analog
.ends kutbeam

* Everything but the sequencer, which sits on the digital supply. The pedestal testbench drives
* this part from sources, so both see the same wiring.
.subckt kutbeam_analog VDD VSS IN IBIAS CLK PD RUN WAKE_N WR_SEL0 WR_SEL1 WR_SEL2 WR_SEL3 WR_SEL4 WR_SEL5 WR_SEL6 WR_SEL7 RD_SEL0 RD_SEL1 RD_SEL2 RD_SEL3 RD_SEL4 RD_SEL5 RD_SEL6 RD_SEL7 IOUTP IOUTN
+ OUTP OUTN BUSP BUSN

* front end
XBIAS VDD VSS IBIAS PD BIAS IVI bias_mirror
XLNA VDD VSS IN OUTP OUTN GATE_REP BIAS lna
XWAKE IN GATE_REP BIAS WAKE_N VDD VSS wake_switch

* delay line
XPHASE VDD VSS CLK RUN WR_SEL0 WR_SEL1 WR_SEL2 WR_SEL3 WR_SEL4 WR_SEL5 WR_SEL6 WR_SEL7 RD_SEL0 RD_SEL1 RD_SEL2 RD_SEL3 RD_SEL4 RD_SEL5 RD_SEL6 RD_SEL7 WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 EQ phase_driver
XCORE OUTP OUTN BUSP BUSN WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 EQ VSS delay_core

* output stage
XVI VDD VSS BUSP BUSN IVI PD IOUTP IOUTN vi_converter

* Estimated loads of the routes outside the core (input, bias line, LNA to core, core to V/I
* converter, phase driver to core). The core's own wiring comes from its extraction.
CWIRE_IN IN VSS 20f
CWIRE_BIAS BIAS VSS 20f
CWIRE_OUTP OUTP VSS 30f
CWIRE_OUTN OUTN VSS 30f
CWIRE_BUSP BUSP VSS 10f
CWIRE_BUSN BUSN VSS 10f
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
.ends kutbeam_analog
