* kutbeam group: nine Gaussian echoes, misaligned (every code 0), one channel alone, then aligned
.include group_harness.spice
.options klu

* Power-on reset with PD low: the bias is up from the operating point on, so WAKE_N stays high
* and no wake window runs. The first LOAD, at edge 2, takes the codes that reset left (all 0,
* nothing muted) and starts the slots: RUN rises at edge 4 and slot 0 starts at edge 5 (220 ns).
VPD pd_source 0 0
VRST rst_source 0 pwl(0 0 50n 0 50.2n {vdd})

* While the misaligned echoes and the single one are sampled, edges 3 to 38 shift in the aligned
* codes, and LOAD at edge 39 (slot 34) hands them to the code register at the edge that starts
* slot 39 (1780 ns). The word, channel 9's bits first, each channel's mute bit leading:
* codes 7 6 5 4 3 2 1 0 3 for channels 1 to 9, none muted (0x301234567). Each level is set 30 ns
* before the edge that takes it.
VLOAD load_source 0 pwl(0 0 70n 0 70.2n {vdd} 110n {vdd} 110.2n 0 1550n 0 1550.2n {vdd} 1590n {vdd} 1590.2n 0)
VSHIFT shift_source 0 pwl(0 0 110n 0 110.2n {vdd} 1550n {vdd} 1550.2n 0)
VSDI sdi_source 0 pwl(0 0 190n 0 190.2n {vdd} 270n {vdd} 270.2n 0 550n 0 550.2n {vdd} 590n {vdd} 590.2n 0
+ 670n 0 670.2n {vdd} 710n {vdd} 710.2n 0 830n 0 830.2n {vdd} 910n {vdd} 910.2n 0 950n 0 950.2n {vdd}
+ 990n {vdd} 990.2n 0 1110n 0 1110.2n {vdd} 1150n {vdd} 1150.2n 0 1190n 0 1190.2n {vdd} 1230n {vdd}
+ 1230.2n 0 1270n 0 1270.2n {vdd} 1350n {vdd} 1350.2n 0 1430n 0 1430.2n {vdd} 1550n {vdd} 1550.2n 0)

* Echoes: 6 MHz carrier under a Gaussian envelope of 50% fractional bandwidth at -6 dB
* (sigma = 125 ns), about 2 mV peak at IN. A focal point off the sub-array's axis delays
* element k by o_k = 0, 40, ..., 280 ns for elements 1 to 8 and 160 ns for element 9; codes
* 7 - o_k / 40 align them to one output 320 ns after element 1's echo.
*   misaligned: every element at 570 ns + o_k, read at code 0 (outputs 610 to 890 ns)
*   one channel alone: element 8 (code 0 in both sets) at 1475 ns (output 1515 ns), 5 sigma
*     past the last misaligned output
*   aligned: every element at 2070 ns + o_k (output 2390 ns). Channel 1's code rises from 0 to 7
*     at 1780 ns and its fresh bits keep it silent for seven slots, until 2060 ns, before the
*     aligned reads begin (2390 ns - 2.5 sigma)
.param amplitude=4m sigma=125n
.func echo(x) {exp(-x * x / (2 * sigma * sigma)) * sin(2 * pi * 6e6 * x)}
BSRC1 src1 0 V = {amplitude} * (echo(time - 570n) + echo(time - 2070n))
BSRC2 src2 0 V = {amplitude} * (echo(time - 610n) + echo(time - 2110n))
BSRC3 src3 0 V = {amplitude} * (echo(time - 650n) + echo(time - 2150n))
BSRC4 src4 0 V = {amplitude} * (echo(time - 690n) + echo(time - 2190n))
BSRC5 src5 0 V = {amplitude} * (echo(time - 730n) + echo(time - 2230n))
BSRC6 src6 0 V = {amplitude} * (echo(time - 770n) + echo(time - 2270n))
BSRC7 src7 0 V = {amplitude} * (echo(time - 810n) + echo(time - 2310n))
BSRC8 src8 0 V = {amplitude} * (echo(time - 850n) + echo(time - 1475n) + echo(time - 2350n))
BSRC9 src9 0 V = {amplitude} * (echo(time - 730n) + echo(time - 2230n))

.save v(clk) v(src1) v(src8) v(in1) v(in8) v(xdut.outp1) v(xdut.outn1) v(xdut.outp8) v(xdut.outn8)
+ v(xdut.sp1) v(xdut.sn1) v(xdut.run) v(xdut.wr_sel0) v(xdut.rd1_sel0) v(xdut.rd8_sel0) i(vsensep) i(vsensen)

.control
tran 0.1n 2.72u 0 2n
let clk = v(clk)
let src1 = v(src1)
let src8 = v(src8)
let in1 = v(in1)
let in8 = v(in8)
let outp1 = v(xdut.outp1)
let outn1 = v(xdut.outn1)
let outp8 = v(xdut.outp8)
let outn8 = v(xdut.outn8)
let busp = v(xdut.sp1)
let busn = v(xdut.sn1)
let run = v(xdut.run)
let wr_sel0 = v(xdut.wr_sel0)
let rd1_sel0 = v(xdut.rd1_sel0)
let rd8_sel0 = v(xdut.rd8_sel0)
let i_outp = i(vsensep)
let i_outn = i(vsensen)
set wr_vecnames
set wr_singlescale
wrdata beamform.txt clk src1 src8 in1 in8 outp1 outn1 outp8 outn8 busp busn run wr_sel0 rd1_sel0 rd8_sel0 i_outp i_outn
.endc
.end
