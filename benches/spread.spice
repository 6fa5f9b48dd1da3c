* kutbeam group spread: one channel's gain at 6 MHz from IN to its share on the summing bus
* gain_db is the LNA's gain from an .ac plus cell 0's from a short transient, and each mismatch
* draw stands for one channel of a group.
.include share_harness.spice

* the other eight channels' cells, written to the LNA outputs' common mode
XOTHERS cm cm busp busn wr0 rd0 eq 0 other_cells cells=8

.save v(vdd) v(level) v(in) v(outp) v(outn) v(inp) v(inn) v(busp) v(busn)
.control
set num_threads=1

* LNA at 6 MHz, with cell 0 tracking at the operating point
op
let lna_cm_v = (v(outp) + v(outn)) / 2
set cm = "$&lna_cm_v"
ac lin 1 6meg 6meg
let lna_gain_db = db(mag((v(outp) - v(outn)) / v(in)))
set lna_db = "$&lna_gain_db"

* cell 0 from the drivers
alter rlinkp = 1e12
alter rlinkn = 1e12
alter rdrvp = 1e-3
alter rdrvn = 1e-3
tran 0.05n 92.6n 0 0.5n
let bus = v(busp) - v(busn)
let written = v(inp) - v(inn)
let bus1 = 1
let bus2 = 1
let early1 = 1
let early2 = 1
let written1 = 0
let written2 = 0
meas tran written1 find written at=0.9n
meas tran written2 find written at=52.6n
meas tran early1 find bus at=38.5n
meas tran bus1 find bus at=40.5n
meas tran early2 find bus at=90.5n
meas tran bus2 find bus at=92.5n
* Each measure is checked: the two writes 40 mV apart (twice the level), and each read settled on
* the bus, within 0.1% of the step between the two reads over its last 2 ns.
let step = bus1 - bus2
let found = (abs(written1 - written2 - 0.04) lt 1e-4) and (step gt 0)
let found = found and (abs(bus1 - early1) lt 1e-3 * step) and (abs(bus2 - early2) lt 1e-3 * step)
if found
  let cell_gain_db = db(step / (written1 - written2))
  let gain_db = $lna_db + cell_gain_db
  echo "gain_db = $&gain_db"
  echo "lna_gain_db = $lna_db"
  echo "cell_gain_db = $&cell_gain_db"
  echo "lna_cm_v = $cm"
else
  echo "spread: cell 0 was not written and read as planned:"
  echo "spread: written $&written1 $&written2, bus $&early1 $&bus1 $&early2 $&bus2"
end
.endc
.end
