* Delay-line core: eight cells on a shared write pair and read bus, with the bus equalize switch
.include delay_cell.spice
.subckt delay_core INP INN BUSP BUSN WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 RD0 RD1 RD2 RD3 RD4 RD5 RD6 RD7 EQ VSS

* separate instances, so each cell gets its own mismatch
XC0 INP INN BUSP BUSN WR0 RD0 VSS delay_cell
XC1 INP INN BUSP BUSN WR1 RD1 VSS delay_cell
XC2 INP INN BUSP BUSN WR2 RD2 VSS delay_cell
XC3 INP INN BUSP BUSN WR3 RD3 VSS delay_cell
XC4 INP INN BUSP BUSN WR4 RD4 VSS delay_cell
XC5 INP INN BUSP BUSN WR5 RD5 VSS delay_cell
XC6 INP INN BUSP BUSN WR6 RD6 VSS delay_cell
XC7 INP INN BUSP BUSN WR7 RD7 VSS delay_cell

* bus equalize, sized like a read switch to keep the bus light
XMEQ BUSP EQ BUSN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends delay_core
