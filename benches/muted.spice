* kutbeam group with channels muted: one channel's gain at 6 MHz onto the summing bus with nine, eight and five read
.include share_harness.spice

* The other eight channels' cells in three groups: four always read, and three and one that can
* be muted. A muted channel's cells are still written (the write selects are shared), so they hold
* a stale sample of its own, on INP alone as the LNA's signal is. Its phase driver closes the read
* switch of its pointer's cell with EQ, so that the equalize empties it, and keeps it closed
* through the read and the held read.
.param stale=20m
VMUTE_ONE mute_one 0 0
VMUTE_THREE mute_three 0 0
VFLIP flip 0 0
VSTALE stale_flipped 0 pwl(0 {stale} 41.5n {stale} 42n {-stale})
BSTALE stale 0 V = v(flip) * v(stale_flipped) + (1 - v(flip)) * {stale}
BINP_ONE inp_one 0 V = v(cm) + v(mute_one) * v(stale)
BINP_THREE inp_three 0 V = v(cm) + v(mute_three) * v(stale)

* Read gate of a muted channel's cell, with the phase driver's timing at tt (benches/phase.spice
* with RD_ZERO high in one slot): it closes 1.27 to 1.81 ns after the edge, while EQ is high,
* opens again 3.28 to 3.53 ns after it, when EQ has fallen and READ not yet risen, and then
* follows cell 0's read gate through the read and the held read (10 to 90%).
VRD_ZERO rd_zero 0 pwl(0 0 1.9n 0 2.57n {vdd} 3.95n {vdd} 4.26n 0 5n 0 5.45n {vdd} 41.25n {vdd} 41.5n 0
+ 53.9n 0 54.57n {vdd} 55.95n {vdd} 56.26n 0 57n 0 57.45n {vdd} 93.25n {vdd} 93.5n 0)
BRD_ONE rd_one 0 V = v(rd0) + v(mute_one) * (v(rd_zero) - v(rd0))
BRD_THREE rd_three 0 V = v(rd0) + v(mute_three) * (v(rd_zero) - v(rd0))

XREAD cm cm busp busn wr0 rd0 eq 0 other_cells cells=4
XTHREE inp_three cm busp busn wr0 rd_three eq 0 other_cells cells=3
XONE inp_one cm busp busn wr0 rd_one eq 0 other_cells cells=1

.save v(in) v(outp) v(outn) v(inp) v(inn) v(cm) v(inp_one) v(inp_three) v(busp) v(busn)

.control
set num_threads=1

* LNA at 6 MHz, with the cells tracking at the operating point
op
ac lin 1 6meg 6meg
let lna_gain_db = db(mag((v(outp) - v(outn)) / v(in)))
set lna_db = "$&lna_gain_db"

* cells from the drivers
alter rlinkp = 1e12
alter rlinkn = 1e12
alter rdrvp = 1e-3
alter rdrvn = 1e-3

* Four transients: all nine read, one channel muted, four muted, and four muted with cell 0 holding
* nothing and the muted cells' stale level flipped between the two writes, for its leak onto the bus.
set cases = ( all one_muted four_muted leak )
set complete = 0
foreach case 1 2 3 4
  if $case eq 2
    alter vmute_one dc = 1
  end
  if $case eq 3
    alter vmute_three dc = 1
  end
  if $case eq 4
    alter @vlevel[pwl] = [ 0 0 1e-6 0 ]
    alter vflip dc = 1
  end
  tran 0.05n 92.6n 0 0.5n
  let bus = v(busp) - v(busn)
  let written = v(inp) - v(inn)
  let stale_one = v(inp_one) - v(cm)
  let stale_three = v(inp_three) - v(cm)
  let bus1 = 1
  let bus2 = 1
  let early1 = 1
  let early2 = 1
  let written1 = 1
  let written2 = 1
  let one1 = 1
  let one2 = 1
  let three1 = 1
  let three2 = 1
  meas tran written1 find written at=0.9n
  meas tran written2 find written at=52.6n
  meas tran one1 find stale_one at=0.9n
  meas tran one2 find stale_one at=52.6n
  meas tran three1 find stale_three at=0.9n
  meas tran three2 find stale_three at=52.6n
  meas tran early1 find bus at=38.5n
  meas tran bus1 find bus at=40.5n
  meas tran early2 find bus at=90.5n
  meas tran bus2 find bus at=92.5n
  let step = bus1 - bus2

  * Each measure is checked: cell 0 written 40 mV apart (nothing in the leak run), the muted cells
  * written at their stale level and the others at none, and each read settled on the bus within
  * 0.1% of the all-read step over its last 2 ns.
  let cell = 0.04
  let one = 0
  let three = 0
  let second = 1
  if $case ge 2
    let one = 0.02
  end
  if $case ge 3
    let three = 0.02
  end
  if $case eq 4
    let cell = 0
    let second = -1
  end
  if $case eq 1
    set read_step = "$&step"
  end
  let found = (abs(written1 - written2 - cell) lt 1e-4) and (abs(one1 - one) lt 1e-4) and (abs(one2 - second * one) lt 1e-4)
  let found = found and (abs(three1 - three) lt 1e-4) and (abs(three2 - second * three) lt 1e-4) and ($read_step gt 0)
  let found = found and (abs(bus1 - early1) lt 1e-3 * $read_step) and (abs(bus2 - early2) lt 1e-3 * $read_step)
  if found
    set complete = "$case"
  else
    echo "muted: $cases[$case] run: cells not written and read as planned:"
    echo "muted: written $&written1 $&written2, stale $&one1 $&one2 $&three1 $&three2, bus $&early1 $&bus1 $&early2 $&bus2"
    break
  end

  * gains, and the leak of a muted channel's stale sample (four of them) relative to that sample
  if $case eq 4
    let leak_db = db(abs(step / (one1 - one2)) / 4)
    set leak = "$&leak_db"
  else
    let gain = $lna_db + db(step / (written1 - written2))
    set gain$case = "$&gain"
  end
end

if $complete eq 4
  let one_muted_shift_db = $gain2 - $gain1
  let four_muted_shift_db = $gain3 - $gain1
  echo "gain_db = $gain1"
  echo "one_muted_gain_db = $gain2"
  echo "four_muted_gain_db = $gain3"
  echo "one_muted_shift_db = $&one_muted_shift_db"
  echo "four_muted_shift_db = $&four_muted_shift_db"
  echo "stale_leak_db = $leak"
  echo "lna_gain_db = $lna_db"
end
.endc
.end
