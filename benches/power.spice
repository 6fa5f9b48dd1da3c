* kutbeam supply power: active at 25 MHz, then power-down with CLK still running
.include harness.spice

* released at 200 ns, asleep again from 3 us; the power-down current is taken 2 us later
VPD pd_source 0 pwl(0 {vdd} 200n {vdd} 200.2n 0 3u 0 3.0002u {vdd})
VD2 d2_source 0 0
VD1 d1_source 0 pwl(0 0 100n 0 100.2n {vdd})
VD0 d0_source 0 pwl(0 0 100n 0 100.2n {vdd})
VSRC src 0 0

.save v(pd) v(vdd) i(vdd) v(reference_supply) i(vref)

.control
tran 0.1n 6u 0 2n
let pd = v(pd)
let vdd = v(vdd)
let i_vdd = i(vdd)
let vref = v(reference_supply)
let i_ref = i(vref)
set wr_vecnames
set wr_singlescale
wrdata power.txt pd vdd i_vdd vref i_ref
.endc
.end
