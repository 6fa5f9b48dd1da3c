LNA noise and gain at the operating point, write bus and one tracking cell as load
.include transducer.spice
.include ../circuits/lna.spice
.include ../circuits/bias_mirror.spice
.include ../circuits/wake_switch.spice
.include ../circuits/delay_core.spice

* supplies and bias reference
VDD vdd 0 dc {vdd} ac 0
VSS vss 0 0
VREF vref 0 {vdd}
IREF vref ibias 10u
VPD pd 0 0
VWAKE wake_n 0 {vdd}

* transducer with noiseless Rs, driven at its source pin
VSRC src 0 dc 0 ac 1
XTX src in vss transducer noisy=0

* front end in operation
XBIAS vdd vss ibias pd bias ivi bias_mirror
XLNA vdd vss in outp outn gate_rep bias lna
XWAKE in gate_rep bias wake_n vdd vss wake_switch

* V/I tail current parked on a diode
XDIODE ivi ivi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* write bus with cell 0 tracking
VWR0 wr0 0 {vdd}
XCORE outp outn busp busn wr0 vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss delay_core

.control
set wr_vecnames
set wr_singlescale

op
let gm_signal_ms = @m.xlna.xm1.msky130_fd_pr__pfet_01v8[gm] * 1e3
let out_cm_v = (v(outp) + v(outn)) / 2
let supply_ua = -i(vdd) * 1e6
echo "gm_signal_ms = $&gm_signal_ms"
echo "out_cm_v = $&out_cm_v"
echo "supply_ua = $&supply_ua"

ac dec 200 1meg 20meg
let gain_in = mag((v(outp) - v(outn)) / v(in))
let gain_src = mag(v(outp) - v(outn))
wrdata ac.txt gain_in gain_src
let gain_in_db = db(gain_in)
meas ac lna_gain_db find gain_in_db at=6meg

noise v(outp, outn) vsrc dec 200 1meg 20meg
setplot noise1
wrdata noise.txt onoise_spectrum

* in-band cross-check, referred to the IN pin
let referred = onoise_spectrum^2 / ac1.gain_in^2
let band = (frequency ge 4.5meg) and (frequency le 7.5meg)
let summed = integ(referred * band)
let noise_check_uvrms = sqrt(summed[length(summed) - 1]) * 1e6
echo "noise_check_uvrms = $&noise_check_uvrms"

* supply ripple, same operating point, transducer source quiet
alter vsrc acmag = 0
alter vdd acmag = 1
ac dec 200 1meg 20meg
let supply_gain = mag(v(outp) - v(outn))
let supply_cm_gain = mag((v(outp) + v(outn)) / 2)
wrdata supply.txt supply_gain supply_cm_gain
.endc
.end
