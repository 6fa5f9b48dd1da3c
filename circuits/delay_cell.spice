* One pseudo-differential sample-and-hold cell of the delay line
.subckt delay_cell INP INN BUSP BUSN WR RD VSS

* write switches
* Low threshold and 3 um, because the LNA output sits near 0.80 V at ss_cold and a 1 um
* switch left 3% of the old sample after the write phase there.
XMWP INP WR CAPP VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMWN INN WR CAPN VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* hold capacitors, 250 fF a side as two 125 fF units
* One instance a unit, as drawn, so each unit gets its own mismatch. 7.76 um gives 125.1 fF at tt
* with the perimeter term.
XCP1 CAPP VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCP2 CAPP VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCN1 CAPN VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
XCN2 CAPN VSS sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76

* read switches, small because the read settles in well under a nanosecond
XMRP CAPP RD BUSP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRN CAPN RD BUSN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends delay_cell
