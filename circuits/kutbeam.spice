* kutbeam receive channel: channel core, V/I converter and sequencer, with estimated wire loads
.include channel_core.spice
.include sequencer.spice
.include vi_converter.spice

.subckt kutbeam VDD VSS IN IBIAS CLK PD D2 D1 D0 IOUTP IOUTN
XSEQ CLK PD D2 D1 D0 WR_SEL0 WR_SEL1 WR_SEL2 WR_SEL3 WR_SEL4 WR_SEL5 WR_SEL6 WR_SEL7 RD_SEL0 RD_SEL1 RD_SEL2 RD_SEL3 RD_SEL4 RD_SEL5 RD_SEL6 RD_SEL7 RUN WAKE_N sequencer
XANALOG VDD VSS IN IBIAS CLK PD RUN WAKE_N WR_SEL0 WR_SEL1 WR_SEL2 WR_SEL3 WR_SEL4 WR_SEL5 WR_SEL6 WR_SEL7 RD_SEL0 RD_SEL1 RD_SEL2 RD_SEL3 RD_SEL4 RD_SEL5 RD_SEL6 RD_SEL7 IOUTP IOUTN OUTP OUTN BUSP BUSN kutbeam_analog
.ends kutbeam

* Everything but the sequencer, which sits on the digital supply. The pedestal testbench drives
* this part from sources, so both see the same wiring.
.subckt kutbeam_analog VDD VSS IN IBIAS CLK PD RUN WAKE_N WR_SEL0 WR_SEL1 WR_SEL2 WR_SEL3 WR_SEL4 WR_SEL5 WR_SEL6 WR_SEL7 RD_SEL0 RD_SEL1 RD_SEL2 RD_SEL3 RD_SEL4 RD_SEL5 RD_SEL6 RD_SEL7 IOUTP IOUTN
+ OUTP OUTN BUSP BUSN
XCORE VDD VSS IN IBIAS CLK PD RUN WAKE_N WR_SEL0 WR_SEL1 WR_SEL2 WR_SEL3 WR_SEL4 WR_SEL5 WR_SEL6 WR_SEL7 RD_SEL0 RD_SEL1 RD_SEL2 RD_SEL3 RD_SEL4 RD_SEL5 RD_SEL6 RD_SEL7 IVI OUTP OUTN BUSP BUSN channel_core
XVI VDD VSS BUSP BUSN IVI PD IOUTP IOUTN vi_converter

* estimated load of the read bus's route from the core to the V/I converter
CWIRE_BUSP BUSP VSS 10f
CWIRE_BUSN BUSN VSS 10f
.ends kutbeam_analog
