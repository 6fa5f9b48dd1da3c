* kutbeam wake-up: zero input, from the power-down operating point with CLK running, PD released at 200 ns
.include harness.spice

VPD pd_source 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
VD2 d2_source 0 0
VD1 d1_source 0 pwl(0 0 100n 0 100.2n {vdd})
VD0 d0_source 0 pwl(0 0 100n 0 100.2n {vdd})
VSRC src 0 0

* The row needs 6.8 us. The long run outside CI sets stop past five gate-network time constants.
.param stop=6.8u
.save v(clk) v(pd) v(xdut.busp) v(xdut.busn)
.tran 0.1n {stop} 0 2n

.control
run
let clk = v(clk)
let pd = v(pd)
let busp = v(xdut.busp)
let busn = v(xdut.busn)
set wr_vecnames
set wr_singlescale
wrdata wake.txt clk pd busp busn
.endc
.end
