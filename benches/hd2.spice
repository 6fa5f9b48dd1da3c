* kutbeam distortion: 6 MHz tones of about 2 mV and 5 mV peak at IN, one after the other, code 3
.include harness.spice

VPD pd_source 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
VD2 d2_source 0 0
VD1 d1_source 0 pwl(0 0 100n 0 100.2n {vdd})
VD0 d0_source 0 pwl(0 0 100n 0 100.2n {vdd})

* Each tone ramps up over 0.3 us and lasts 2.1 us. The first starts once wake_n has risen at 4.26 us,
* and the fit begins 1 us into it, well after the delay line's start at 4.38 us.
.param first=4.3u second=6.6u length=2.1u small=4m large=10m
BSRC src 0 V = sin(2 * pi * 6e6 * time) * (
+ (time > {first} && time < {first + length} ? {small} * min((time - {first}) / 0.3u, 1) : 0) +
+ (time > {second} && time < {second + length} ? {large} * min((time - {second}) / 0.3u, 1) : 0))

.save v(clk) v(src) v(in) v(xdut.outp) v(xdut.outn) v(xdut.busp) v(xdut.busn)

.control
tran 0.1n 8.75u 4.2u 2n
let clk = v(clk)
let src = v(src)
let in = v(in)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let busp = v(xdut.busp)
let busn = v(xdut.busn)
set wr_vecnames
set wr_singlescale
wrdata hd2.txt clk src in outp outn busp busn
.endc
.end
