* kutbeam group: power-down current with CLK running, from a power-down operating point
.include group_harness.spice

* PD is asserted from the operating point on and RST_N is released at 50 ns, so the sequencer
* sleeps and the slots never start. The current is averaged over the last twelve clock periods.
VPD pd_source 0 {vdd}
VRST rst_source 0 pwl(0 0 50n 0 50.2n {vdd})
VLOAD load_source 0 0
VSHIFT shift_source 0 0
VSDI sdi_source 0 0
BSRC1 src1 0 V = 0
BSRC2 src2 0 V = 0
BSRC3 src3 0 V = 0
BSRC4 src4 0 V = 0
BSRC5 src5 0 V = 0
BSRC6 src6 0 V = 0
BSRC7 src7 0 V = 0
BSRC8 src8 0 V = 0
BSRC9 src9 0 V = 0

.save v(pd) v(vdd) i(vdd) v(reference_supply) i(vref) v(xdut.run)

.control
tran 0.1n 0.72u 0 2n
let pd = v(pd)
let vdd = v(vdd)
let i_vdd = i(vdd)
let vref = v(reference_supply)
let i_ref = i(vref)
let run = v(xdut.run)
set wr_vecnames
set wr_singlescale
wrdata group_power.txt pd vdd i_vdd vref i_ref run
.endc
.end
