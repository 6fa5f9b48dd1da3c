* Summing-node stand-in for benches: load resistors and wiring capacitance
.subckt sum_load IOUTP IOUTN VSS

* 30 kOhm puts the drains near 0.3 V at 10 uA
XRP IOUTP VSS VSS sky130_fd_pr__res_high_po w=1 l=91
XRN IOUTN VSS VSS sky130_fd_pr__res_high_po w=1 l=91

* node wiring
CWP IOUTP VSS 1p
CWN IOUTN VSS 1p
.ends sum_load
