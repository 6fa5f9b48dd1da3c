* kutbeam group: the beamforming testbench with the edge channels 1, 3, 7 and 9 muted
.include group_harness.spice

* Power-on reset with PD low: the bias is up from the operating point on, so WAKE_N stays high
* and no wake window runs. Edges 2 to 37 shift in the codes while the delay lines idle, and
* LOAD at edge 38 starts the slots: RUN rises at edge 40 and slot 0 starts at edge 41 (1660 ns).
* The word goes channel 9 first, each channel's mute bit leading: codes 7 6 5 4 3 2 1 0 3 for
* channels 1 to 9 as in the beamforming testbench, with channels 1, 3, 7 and 9 muted
* (0xB09234D6F). Each level is set 30 ns before the edge that takes it.
VPD pd_source 0 0
VRST rst_source 0 pwl(0 0 50n 0 50.2n {vdd})
VSHIFT shift_source 0 pwl(0 0 70n 0 70.2n {vdd} 1510n {vdd} 1510.2n 0)
VLOAD load_source 0 pwl(0 0 1510n 0 1510.2n {vdd} 1550n {vdd} 1550.2n 0)
VSDI sdi_source 0 pwl(0 0 70n 0 70.2n {vdd} 110n {vdd} 110.2n 0 150n 0 150.2n {vdd} 230n {vdd}
+ 230.2n 0 390n 0 390.2n {vdd} 430n {vdd} 430.2n 0 510n 0 510.2n {vdd} 550n {vdd} 550.2n 0 630n 0
+ 630.2n {vdd} 670n {vdd} 670.2n 0 790n 0 790.2n {vdd} 870n {vdd} 870.2n 0 910n 0 910.2n {vdd}
+ 950n {vdd} 950.2n 0 1030n 0 1030.2n {vdd} 1110n {vdd} 1110.2n 0 1150n 0 1150.2n {vdd} 1190n {vdd}
+ 1190.2n 0 1230n 0 1230.2n {vdd} 1310n {vdd} 1310.2n 0 1350n 0 1350.2n {vdd} 1510n {vdd} 1510.2n 0)

* Echoes: 6 MHz carrier under a Gaussian envelope of 50% fractional bandwidth at -6 dB
* (sigma = 125 ns), about 2 mV peak at IN. A focal point off the sub-array's axis delays
* element k by o_k = 0, 40, ..., 280 ns for elements 1 to 8 and 160 ns for element 9, and the
* codes 7 - o_k / 40 align them 320 ns after element 1's echo.
*   one channel alone: element 8 (code 0) at 2620 ns, output at 2660 ns, its reads starting in
*     slot 17. Until then the bus carries the start-up: the cells' first writes pull the LNA
*     outputs down by 17 mV for eight slots, and code 7 reads those cells eight slots later.
*   aligned: every element at 3100 ns + o_k, output at 3420 ns, 19 slots after the lone one, so
*     the two outputs are sampled at the same phase of their pulses. The transducer's ringing
*     keeps the aligned output above a tenth of its peak 480 ns on, so it must come last. The
*     muted elements receive their echoes too, and the aligned sum is five channels' worth.
.param amplitude=4m sigma=125n
.func echo(x) {exp(-x * x / (2 * sigma * sigma)) * sin(2 * pi * 6e6 * x)}
BSRC1 src1 0 V = {amplitude} * echo(time - 3100n)
BSRC2 src2 0 V = {amplitude} * echo(time - 3140n)
BSRC3 src3 0 V = {amplitude} * echo(time - 3180n)
BSRC4 src4 0 V = {amplitude} * echo(time - 3220n)
BSRC5 src5 0 V = {amplitude} * echo(time - 3260n)
BSRC6 src6 0 V = {amplitude} * echo(time - 3300n)
BSRC7 src7 0 V = {amplitude} * echo(time - 3340n)
BSRC8 src8 0 V = {amplitude} * echo(time - 3380n) + v(single)
BSRC9 src9 0 V = {amplitude} * echo(time - 3260n)

* element 8's lone echo, kept apart so that the record marks it
BSINGLE single 0 V = {amplitude} * echo(time - 2620n)

.save v(clk) v(src1) v(single) v(vdd) i(vdd) v(in1) v(in8) v(xdut.outp1) v(xdut.outn1)
+ v(xdut.sp1) v(xdut.sn1) v(xdut.run)

.control
tran 0.1n 3.76u 0 2n
let clk = v(clk)
let src1 = v(src1)
let single = v(single)
let vdd = v(vdd)
let i_vdd = i(vdd)
let in1 = v(in1)
let in8 = v(in8)
let outp1 = v(xdut.outp1)
let outn1 = v(xdut.outn1)
let busp = v(xdut.sp1)
let busn = v(xdut.sn1)
let run = v(xdut.run)
set wr_vecnames
set wr_singlescale
wrdata beamform_muted.txt clk src1 single vdd i_vdd in1 in8 outp1 outn1 busp busn run
.endc
.end
