* kutbeam group with channels muted: one channel's gain at 6 MHz onto the summing bus with nine, eight and five read
.include share_harness.spice

* The other eight channels' cells in three groups: four always read, and three and one that can
* be muted. A muted channel's cells are still written (the write selects are shared), so they hold
* a stale sample of its own, on INP alone as the LNA's signal is. Its phase driver reads no cell,
* so a muted channel's cells stay off the bus.
.param stale=20m
VMUTE_ONE mute_one 0 0
VMUTE_THREE mute_three 0 0
BINP_ONE inp_one 0 V = v(cm) + v(mute_one) * {stale}
BINP_THREE inp_three 0 V = v(cm) + v(mute_three) * {stale}
BRD_ONE rd_one 0 V = v(rd0) * (1 - v(mute_one))
BRD_THREE rd_three 0 V = v(rd0) * (1 - v(mute_three))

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

* Three transients: all nine read, one channel muted and four muted
set cases = ( all one_muted four_muted )
set complete = 0
foreach case 1 2 3
  if $case eq 2
    alter vmute_one dc = 1
  end
  if $case eq 3
    alter vmute_three dc = 1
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
  let three1 = 1
  meas tran written1 find written at=0.9n
  meas tran written2 find written at=52.6n
  meas tran one1 find stale_one at=0.9n
  meas tran three1 find stale_three at=0.9n
  meas tran early1 find bus at=38.5n
  meas tran bus1 find bus at=40.5n
  meas tran early2 find bus at=90.5n
  meas tran bus2 find bus at=92.5n
  let step = bus1 - bus2

  * Each measure is checked: cell 0 written 40 mV apart, the muted cells written at their stale
  * level and the others at none, and each read settled on the bus within 0.1% of the all-read
  * step over its last 2 ns.
  let one = 0
  let three = 0
  if $case ge 2
    let one = 0.02
  end
  if $case ge 3
    let three = 0.02
  end
  if $case eq 1
    set read_step = "$&step"
  end
  let found = (abs(written1 - written2 - 0.04) lt 1e-4) and (abs(one1 - one) lt 1e-4) and (abs(three1 - three) lt 1e-4)
  let found = found and ($read_step gt 0)
  let found = found and (abs(bus1 - early1) lt 1e-3 * $read_step) and (abs(bus2 - early2) lt 1e-3 * $read_step)
  if found
    set complete = "$case"
  else
    echo "muted: $cases[$case] run: cells not written and read as planned:"
    echo "muted: written $&written1 $&written2, stale $&one1 $&three1, bus $&early1 $&bus1 $&early2 $&bus2"
    break
  end
  let gain = $lna_db + db(step / (written1 - written2))
  set gain$case = "$&gain"
end

if $complete eq 3
  let one_muted_shift_db = $gain2 - $gain1
  let four_muted_shift_db = $gain3 - $gain1
  echo "gain_db = $gain1"
  echo "one_muted_gain_db = $gain2"
  echo "four_muted_gain_db = $gain3"
  echo "one_muted_shift_db = $&one_muted_shift_db"
  echo "four_muted_shift_db = $&four_muted_shift_db"
  echo "lna_gain_db = $lna_db"
end
.endc
.end
