* kutbeam channel: 6 MHz burst through the transducer and the whole channel at code 3
.include harness.spice

* PD released at 200 ns; wake_n rises at 4.26 us and slot 0 starts at 4.38 us
VPD pd_source 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
VD2 d2_source 0 0
VD1 d1_source 0 pwl(0 0 100n 0 100.2n {vdd})
VD0 d0_source 0 pwl(0 0 100n 0 100.2n {vdd})

* Hann-shaped 6 MHz burst of 1.2 us, about 2 mV peak at IN. It starts 20 slots after the delay
* line, once the start-up after the wake window is over: the cells' first writes pull the LNA
* outputs down for eight slots, and one run at ff_hot wrote irregularly for sixteen.
.param start=5.2u length=1.2u amplitude=4m
BSRC src 0 V = {amplitude} * (time > {start} && time < {start + length} ? 0.5 - 0.5 * cos(2 * pi * (time - {start}) / {length}) : 0) * sin(2 * pi * 6e6 * (time - {start}))

.save v(clk) v(src) v(in) v(xdut.outp) v(xdut.outn) v(xdut.busp) v(xdut.busn) i(vsensep) i(vsensen)

.control
tran 0.1n 7u 5u 2n
let clk = v(clk)
let src = v(src)
let in = v(in)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let busp = v(xdut.busp)
let busn = v(xdut.busn)
let i_outp = i(vsensep)
let i_outn = i(vsensen)
set wr_vecnames
set wr_singlescale
wrdata channel.txt clk src in outp outn busp busn i_outp i_outn
.endc
.end
