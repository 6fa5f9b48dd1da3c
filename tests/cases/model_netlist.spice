* LNA and one extracted cell, trimmed, for the model bench's netlist reading
.subckt lna VDD VSS IN OUTP OUTN GATE_REP BIAS
XM1 OUTP IN VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=1 nf=30
XM2 OUTN GATE_REP VDD VDD sky130_fd_pr__pfet_01v8 w=600 l=1 nf=30
.ends lna
.subckt delay_core INP INN BUSP BUSN WR0 RD0 EQ VSS
X39 BUSP RD0 xc0_capp VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X63 INP WR0 xc0_capp VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
.ends delay_core
