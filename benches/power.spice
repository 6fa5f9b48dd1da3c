* kutbeam supply power: active at 25 MHz, then power-down with CLK still running
.include harness.spice

* Released at 200 ns and asleep again from 5.5 us. Active power is taken over the microsecond
* before that, once the delay line runs (slot 0 starts at 4.38 us, after the wake window) and
* the LNA bias has settled. The power-down current is taken from 2 us after PD, once the bias line
* has charged to VDD.
VPD pd_source 0 pwl(0 {vdd} 200n {vdd} 200.2n 0 5.5u 0 5.5002u {vdd})
VD2 d2_source 0 0
VD1 d1_source 0 pwl(0 0 100n 0 100.2n {vdd})
VD0 d0_source 0 pwl(0 0 100n 0 100.2n {vdd})
VSRC src 0 0

.save v(pd) v(vdd) i(vdd) v(reference_supply) i(vref)

.control
tran 0.1n 8u 0 2n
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
