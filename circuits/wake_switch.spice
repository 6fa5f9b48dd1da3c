* Wake-up switches across both gate bias resistors
.subckt wake_switch IN GATE_REP BIAS WAKE_N VDD VSS

* local inverter for the NMOS halves
XIP WAKE WAKE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN WAKE WAKE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Transmission gates, minimum size and matched. BIAS settles 1.0 to 1.3 V below VDD,
* where a PMOS alone is off, so the low-threshold NMOS carries the end of the settling.
XSPP IN WAKE_N BIAS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSPN IN WAKE BIAS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSRP GATE_REP WAKE_N BIAS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSRN GATE_REP WAKE BIAS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends wake_switch
