* kutbeam delay codes: one 6 MHz burst at each code 0 to 7, through the transducer and the whole channel
.include harness.spice

* PD released at 200 ns, so slot 0 starts at 4.38 us, after the wake window, and the slot counter
* wraps every 320 ns after it. Code k is set 60 ns before the wrap at 5.34 us + k x 640 ns, which
* loads it, 24 slots after the start-up.
VPD pd_source 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
VD0 d0_source 0 pwl(0 0 5920n 0 5920.2n {vdd} 6560n {vdd} 6560.2n 0 7200n 0 7200.2n {vdd} 7840n {vdd} 7840.2n 0
+ 8480n 0 8480.2n {vdd} 9120n {vdd} 9120.2n 0 9760n 0 9760.2n {vdd})
VD1 d1_source 0 pwl(0 0 6560n 0 6560.2n {vdd} 7840n {vdd} 7840.2n 0 9120n 0 9120.2n {vdd})
VD2 d2_source 0 pwl(0 0 7840n 0 7840.2n {vdd})

* Hann-shaped bursts of 300 ns, one slot after each wrap that loads a new code
.param first=5.38u spacing=640n length=300n amplitude=4m
BSRC src 0 V = {amplitude} * (time > {first} && time < {first + 7 * spacing + length}
+ && (time - {first}) - {spacing} * floor((time - {first}) / {spacing}) < {length}
+ ? 0.5 - 0.5 * cos(2 * pi * ((time - {first}) - {spacing} * floor((time - {first}) / {spacing})) / {length}) : 0)
+ * sin(2 * pi * 6e6 * ((time - {first}) - {spacing} * floor((time - {first}) / {spacing})))

.save v(clk) v(src) v(in) v(xdut.outp) v(xdut.outn) v(xdut.busp) v(xdut.busn) v(d2) v(d1) v(d0)
+ v(xdut.xanalog.xcore.rd0) v(xdut.xanalog.xcore.rd1) v(xdut.xanalog.xcore.rd2) v(xdut.xanalog.xcore.rd3)
+ v(xdut.xanalog.xcore.rd4) v(xdut.xanalog.xcore.rd5) v(xdut.xanalog.xcore.rd6) v(xdut.xanalog.xcore.rd7)

* At a 2 ns step limit the bus kept up to 3% of the previous sample after EQ in scratch runs of
* the phase driver and core, where a 0.2 ns limit gives the fine-step result. The equalize
* residue is printed in tenths of a percent, so we cap the step here.
.control
tran 0.1n 10.96u 5.26u 0.2n
let clk = v(clk)
let src = v(src)
let in = v(in)
let outp = v(xdut.outp)
let outn = v(xdut.outn)
let busp = v(xdut.busp)
let busn = v(xdut.busn)
let d2 = v(d2)
let d1 = v(d1)
let d0 = v(d0)
let rd0 = v(xdut.xanalog.xcore.rd0)
let rd1 = v(xdut.xanalog.xcore.rd1)
let rd2 = v(xdut.xanalog.xcore.rd2)
let rd3 = v(xdut.xanalog.xcore.rd3)
let rd4 = v(xdut.xanalog.xcore.rd4)
let rd5 = v(xdut.xanalog.xcore.rd5)
let rd6 = v(xdut.xanalog.xcore.rd6)
let rd7 = v(xdut.xanalog.xcore.rd7)
set wr_vecnames
set wr_singlescale
wrdata codes.txt clk src in outp outn busp busn d2 d1 d0 rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7
.endc
.end
