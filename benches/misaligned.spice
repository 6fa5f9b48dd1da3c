* kutbeam group: the nine echoes of the beamforming testbench with every code at 0
.include group_harness.spice

* Power-on reset with PD low, and LOAD at edge 2 takes the codes that reset left (all 0, nothing
* muted): RUN rises at edge 4 and slot 0 starts at edge 5 (220 ns).
VPD pd_source 0 0
VRST rst_source 0 pwl(0 0 50n 0 50.2n {vdd})
VSHIFT shift_source 0 0
VSDI sdi_source 0 0
VLOAD load_source 0 pwl(0 0 70n 0 70.2n {vdd} 110n {vdd} 110.2n 0)

* the beamforming testbench's echoes, element k at 540 ns + o_k, read 40 ns later
.param amplitude=4m sigma=125n
.func echo(x) {exp(-x * x / (2 * sigma * sigma)) * sin(2 * pi * 6e6 * x)}
BSRC1 src1 0 V = {amplitude} * echo(time - 540n)
BSRC2 src2 0 V = {amplitude} * echo(time - 580n)
BSRC3 src3 0 V = {amplitude} * echo(time - 620n)
BSRC4 src4 0 V = {amplitude} * echo(time - 660n)
BSRC5 src5 0 V = {amplitude} * echo(time - 700n)
BSRC6 src6 0 V = {amplitude} * echo(time - 740n)
BSRC7 src7 0 V = {amplitude} * echo(time - 780n)
BSRC8 src8 0 V = {amplitude} * echo(time - 820n)
BSRC9 src9 0 V = {amplitude} * echo(time - 700n)

.save v(clk) v(src1) v(src8) v(in1) v(xdut.sp1) v(xdut.sn1)

.control
tran 0.1n 1.18u 0 2n
let clk = v(clk)
let src1 = v(src1)
let src8 = v(src8)
let in1 = v(in1)
let busp = v(xdut.sp1)
let busn = v(xdut.sn1)
set wr_vecnames
set wr_singlescale
wrdata misaligned.txt clk src1 src8 in1 busp busn
.endc
.end
