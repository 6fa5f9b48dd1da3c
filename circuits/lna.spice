* PMOS common-source LNA with matched replica half
.subckt lna VDD VSS IN OUTP OUTN GATE_REP BIAS

* Supply filter for the two halves, 1.7 kOhm and 165 pF of NMOS gate. The transducer is resistive
* at 6 MHz and the replica capacitor is not, so ripple that reached the two gates through Cgs
* would come out differential.
XRF VDD VDDL VSS sky130_fd_pr__res_high_po w=1 l=25 m=5
XCF VSS VDDL VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=4 ad=29 as=29 pd=2.32 ps=52.32 m=21

* Signal and replica devices, 30 fingers of 20 um each. The kit's PMOS tops out near
* gm/Id = 15 at ff_hot, so we use the width for gm and the area to hold flicker noise down.
XM1 OUTP IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=600 l=1 nf=30 ad=174 as=174 pd=17.4 ps=57.4
XM2 OUTN GATE_REP VDDL VDDL sky130_fd_pr__pfet_01v8 w=600 l=1 nf=30 ad=174 as=174 pd=17.4 ps=57.4

* Bias diode, fed 20 uA on BIAS by the bias mirror, so each half runs at 50 uA (2.5:1).
* Twice the planned diode current halves the wake slew and settling time on about 30 pF.
* One unit of the filter resistor drops as much at 20 uA as the five in parallel at 100 uA, so the
* gates sit that much lower than the diode and the halves keep the diode's gate-source voltage.
XRD DIODE BIAS VSS sky130_fd_pr__res_high_po w=1 l=25
XM3 DIODE DIODE VDD VDD sky130_fd_pr__pfet_01v8 w=240 l=1 nf=12 ad=69.6 as=69.6 pd=7 ps=53.8

* loads, 14.4 kOhm at tt
XRLP OUTP VSS VSS sky130_fd_pr__res_high_po w=1 l=43
XRLN OUTN VSS VSS sky130_fd_pr__res_high_po w=1 l=43

* Band limit, 200 fF a side. The write sampling folds the outputs' noise from up to about
* 30 MHz into the band, and this takes the output pole from about 19 to 15 MHz at tt for
* about 0.25 dB of gain at 6 MHz.
XCBP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
XCBN OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9

* gate bias resistors, 510 kOhm
XRBP BIAS IN VSS sky130_fd_pr__res_high_po w=0.35 l=514
XRBN BIAS GATE_REP VSS sky130_fd_pr__res_high_po w=0.35 l=514

* replica of the transducer's Cp + Cs (11.55 pF)
XCR GATE_REP VSS sky130_fd_pr__cap_mim_m3_1 w=37.85 l=37.85 m=4
.ends lna
