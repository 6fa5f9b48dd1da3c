# kutbeam

kutbeam is the receive channel of a 3D trans-esophageal echocardiography probe ASIC, built as an
analog hard macro in SKY130, and the nine-channel group that sums nine of them in charge mode. A
PMOS common-source LNA with a matched replica amplifies the transducer's echo, from a supply that
it filters on chip. An eight-cell pipeline-operated sample-and-hold delay line, clocked at
25 MHz, stores it and hands it out 40(code + 1) ns later (40 to 320 ns). Below code 7 each read
keeps its cell on the read bus for the rest of the slot. A degenerated differential pair turns
the delayed voltage into a current for the summing node. The channel sleeps between frames, and
a SystemVerilog sequencer makes the write and read phases, times the wake-up switch after
power-down and keeps the delay line idle until the wake window is over. Every block is hand-written SPICE on the kit's 1.8 V devices, for 1.7 to 1.9 V and
-10 to 85 C.

The single channel (circuits/kutbeam.spice) is one channel core with its own V/I converter and
sequencer, its code on D2..D0. The group (circuits/kutbeam_group.spice) ties the read buses of
nine channel cores into one summing bus, so that the nine samples of a slot average by charge
sharing and echoes that the codes align add coherently, and reads the bus with one V/I
converter. Its sequencer takes the nine codes serially.

```
            VDD   IBIAS                         CLK  D2..D0  PD
             |      |                            |      |     |
         +---+------+----+                 +-----+------+-----+----+
         |  bias_mirror  |                 |  sequencer (SV)       |
         +--+---------+--+                 |  slot count, selects, |
     ilna  |          | ivi                |  wake timer           |
   +-------+-------+  |                    +--+--------+-------+---+
IN |      lna      |  |                wr_sel| rd_sel | wake_n|
-->| signal+replica|  |                      v        v       |
   | Rb  wake_switch<----------------------------------------+
   +---+-------+---+  |                 +----+--------+----+
       | outp  | outn |      CLK ------>|   phase_driver   |
       v       v      |                 +--------+---------+
   +---------------------------+                 | gates
   | delay_core (drawn)        |<----------------+
   | 8 cells, 2 x 125 fF MIM   |
   | units a side, write bus,  |        channel_core: everything above this line
   | read bus, bus equalize    |        but the sequencer
   +------+----------+---------+
          | busp     | busn
       +--+----------+--+
       |  vi_converter  |<-- ivi
       +--+----------+--+
          | IOUTP    | IOUTN  --> summing node (sum_load in testbenches)


   nine-channel group (kutbeam_group)

   IN1 --> channel_core 1 --+-- ivi ---------------------------+
   IN2 --> channel_core 2 --+                                  |
    ...                     |  busp/busn of all nine tied:     v
   IN9 --> channel_core 9 --+  summing bus (240 fF route) --> vi_converter --> IOUTP, IOUTN
             ^  ^  ^
             |  |  +-- rd_sel[c] (a channel's own), wr_sel, run, wake_n (shared)
             |  +----- CLK spine
   group_sequencer (SV) <-- CLK RST_N PD SDI SHIFT LOAD, --> SDO
```

## Results

Every binding row of the specification is met. The channel's and the delay core's
configurations end in `SIGNOFF PASS`, and the group's in `SIGNOFF OPEN`, because its two rows
of gain with channels muted are missed and listed in signoff/pending (section "Nine-channel
group"). The channel's figures come from the CI run of 2026-12-21 on commit 39493c1 (`.ci/run`
in a clean clone, 744 s on 8 cores), at the three corners of the lock: tt (1.8 V, 27 C), ss_cold
(1.7 V, -10 C, resistors and capacitors high) and ff_hot (1.9 V, 85 C, low). The channel rows
simulate the drawn core from its extraction and the other blocks from their schematics. The
datasheet (doc/datasheet.rst) gives each row at each corner and at the crossed corners, with the
channel's curves.

| row | limit | worst | at | range over corners | judged on | run |
|---|---|---|---|---|---|---|
| gain_6mhz, IN to sampled delay-line output at 6 MHz | 16.5 to 23.5 dB | 17.66 dB | ff_hot | 17.66 to 21.13 dB | extracted core | CI, 39493c1 |
| lna_noise, referred to IN, 4.5 to 7.5 MHz | at most 14 uVrms | 10.86 uVrms | ff_hot | 8.04 to 10.86 uVrms | extracted core as load | CI, 39493c1 |
| delay_step, codes 1 to 7 against code 0 | at most 2 ns | 0.21 ns | ss_cold | 0.18 to 0.21 ns | extracted core | CI, 39493c1 |
| pedestal, 3 sigma of 30 mismatch samples | at most 4 mV | 0.74 mV | ss_cold | 0.31 to 0.74 mV | extracted core | CI, 39493c1 |
| wake, output 5 us after power-down release | at most 1 mV | 0.082 mV | ss_cold | 0.018 to 0.082 mV | extracted core | CI, 39493c1 |
| active_power | at most 600 uW | 302 uW | tt | | extracted core | CI, 39493c1 |
| pd_current, CLK running | at most 2 uA | 0.102 uA | ss_cold | 0.031 to 0.102 uA | extracted core | CI, 39493c1 |
| function_tt, code 3 delay | 158 to 162 ns | 159.97 ns | tt | | extracted core | CI, 39493c1 |
| function, code 3 delay | 158 to 162 ns | 160.16 ns | ss_cold | 159.97 to 160.16 ns | extracted core | CI, 39493c1 |
| model_noise, model against transistor .noise | at most 1 dB | 0.35 dB | tt | 0.25 to 0.35 dB | model | CI, 39493c1 |
| seq_bench_failures, seq_reset_unknowns | 0 | 0, 0 | | | RTL in Icarus | CI, 39493c1 |
| seq_violations | 0 | 0 | | | routed sequencer | CI, 39493c1 |
| seq_setup_slack, seq_hold_slack, slow and fast, 5% derate | at least 0 ns | 0.54, 0.19 ns | slow, fast | | routed sequencer | CI, 39493c1 |
| hd2 (stretch), 2 mV peak | at most -35 dBc | -44.3 dBc | tt | -44.6 to -44.3 dBc | extracted core | CI, 39493c1 |
| channel_noise (stretch), model estimate, worse code | at most 20 uVrms | 34.9 uVrms | ff_hot | 20.9 to 34.9 uVrms, missed | model | CI, 39493c1 |

The channel's noise is an estimate of the model, because ngspice has no periodic noise analysis.
Referred to IN over 4.5 to 7.5 MHz it is 14.4, 11.8 and 18.7 uVrms at tt, ss_cold and ff_hot at
codes 0 to 6, and 26.6, 20.9 and 34.9 uVrms at code 7, beside the LNA's own 9.14, 8.04 and
10.86 uVrms from transistor `.noise` (lna_noise) and the transducer's own floor of about
15 uVrms. At codes 0 to 6 each read keeps its cell's 250 fF on the read bus to the end of the
slot. At code 7 the cell is rewritten in the slot that reads it, so the 38 fF bus holds the
sample alone and keeps its own kT/C, and the stretch row, which takes the worse code, is missed.
Three attempts at it are recorded in doc/design_notes.rst, and it is listed in signoff/pending.
A seeded transient of the whole channel (`make noise-check`, tt) read the folded LNA noise
within 0.3 dB of the model.

The project adds rows of its own. `supply_rejection` holds the LNA's in-band rejection of VDD
ripple, referred to IN, to at least 30 dB (37.1 to 38.8 dB). `gate_noise` holds the model's
in-band noise of the LNA's bias resistors and flicker to the plan's 30 uV^2 (1.37 to 2.53 uV^2).
`read_latch_window` and `write_latch_window` keep the phase driver's select latches, which share
one window, closing where the sequencers' SDCs assume, 2.7 to 5.8 ns after the edge (3.34 to
4.97 ns). `duty_50_wrong_slots`, `duty_25_wrong_slots` and `duty_75_wrong_slots` hold at 0 the
slots in which the phase testbench writes or reads a cell other than the one its selects ask
for, with the clock high for 20, 10 and 30 ns of its 40 ns period (0 at every corner).
`late_select_overlap` and `early_select_overlap` hold the overlap of two cells' reads at 0 when
a read select comes 0.5 ns late or early. The delay core's own configuration holds the core's
pedestal spread with nominal devices to 0.5 mV (`held_spread`, 0.12 to 0.42 mV) and its share of
the read bus to 32 fF (`read_bus`, 30.3 to 31.3 fF). The group's configuration holds its
sequencer's testbench at 0 failures and 0 unknown outputs and its routed layout at 0 violations
with 0.13 ns of setup and 0.20 ns of hold slack, and its analog rows are in the section
"Nine-channel group" below.

Five planted faults are caught at every corner where they run:

| fault | slip | caught by |
|---|---|---|
| lna_load_length | signal half's load resistor at a tenth of its length | lna_noise |
| wake_switch_polarity | wake switches' gates from the wrong side of their inverter, closed in operation | gate_noise (model) |
| missing_bus_shield | VSS line between BUSN and the clock channel left off the drawn core | held_spread (delay core) |
| read_pointer | the slot core's read pointer one slot short | seq_bench_failures |
| group_fresh_bit | a read that never clears its cell's fresh bit | group_seq_failures |

`make crossed` ran every testbench, the model included, at seven crossed corners (sf cold and ff
cold with passives high, ff hot at 1.7 V, ss and fs hot at 1.7 and 1.9 V with passives low) on
the design before the held read, and every binding row held at each. On the present design
`make crossed-short` reran lna_noise, the model, the channel testbench and the phase testbench
at the same crossings (commit c40663b), and every row of the specification that they judge held.
The tightest was the gain at ss_hot_1v7, 17.32 dB against 16.5 dB. The select latches' closings
set the SDCs' bounds, which hold at every crossing, and no crossing wrote or read a wrong cell at
25, 50 or 75% clock duty. doc/crossed_corners.rst records every figure
with its margin.

## Drawn core

delay_core, the capacitor and switch array of the delay line, is the one drawn block.
`layout/delay_core.tcl` places the kit's Magic device generators (cap_mim_m3_1 and
nfet_01v8_lvt) and draws the wiring between them, and `make layout` writes
build/layout/delay_core.gds. Each 250 fF hold capacitor is two 125 fF units, and each cell is
one column of four units ordered P N N P, so both halves of a cell share one centroid and no
capacitor strap leaves its column. A ring of dummy units, both plates on VSS, surrounds the 4 x 8
array. Seen from above:

```
   WR0 .. WR7          clock channel, WR7 nearest the pair          ports on the left
   VSS INN VSS INP VSS write pair on metal2                         ports on the left
   write switches      two a column, gates joined on metal2
   substrate tap row
   +----+----+----+----+----+----+----+----+----+----+
   | D  | D  | D  | D  | D  | D  | D  | D  | D  | D  |
   | D  | P0 | P1 | P2 | P3 | P4 | P5 | P6 | P7 | D  |   P, N: units of cell 0..7
   | D  | N0 | N1 | N2 | N3 | N4 | N5 | N6 | N7 | D  |   D: dummy unit
   | D  | N0 | N1 | N2 | N3 | N4 | N5 | N6 | N7 | D  |   metal4 VSS track between columns
   | D  | P0 | P1 | P2 | P3 | P4 | P5 | P6 | P7 | D  |   metal3 bottom plates, all VSS
   | D  | D  | D  | D  | D  | D  | D  | D  | D  | D  |
   +----+----+----+----+----+----+----+----+----+----+
   substrate tap row
   read switches       two a column, bus equalize under the right dummy column
   VSS BUSP VSS BUSN VSS read bus on metal2                         ports on the right
   RD7 .. RD0, EQ      clock channel                                ports on the left
```

Each cell's P strap runs on metal4 along the left of its column and its N strap along the right,
with the VSS track between neighbouring cells. Every clock line stays in a channel outside the
array, with a VSS line between it and the nearest signal line, and drops to its column's gates
on metal3. The risers of each pair run past both of its lines, so the P and N sides carry the
same wiring. `make plots` draws doc/delay_core_layout.png from the GDS.

| figure | value |
|---|---|
| size | 110.5 x 90.1 um (9954 um2) |
| unit | 7.76 um square, 125.1 fF at tt |
| unit pitch | 10.56 x 9.2 um |
| read bus inside the core, Cground + 2 Cmutual + switches | 30.3 to 31.3 fF a side |

![delay_core layout](doc/delay_core_layout.png)

signoff/delay_core.toml signs the core off on its own: DRC in the kit's KLayout deck and in
Magic's full rules, LVS against circuits/delay_core.spice, extraction of capacitance, and two
rows of the project's own. `read_bus` holds the core's share of the 45 fF read bus budget (32 fF,
after the V/I converter's 3 fF input and the channel top's 10 fF route estimate), from an `.ac`
run of the extracted core (`benches/core_caps.py`, which also prints the pair and hold-node
wiring). `held_spread` runs the channel's pedestal testbench once at each corner with nominal
devices and the extracted core, and holds the spread of the eight cells' pedestals to 0.5 mV.
What spread remains comes from the drawn core and from the testbench's warm-up, because the other
blocks are the same for all cells. Its planted fault leaves off the VSS line between BUSN and
the clock channel (`tests/faults/missing_bus_shield.patch`). signoff runs no antenna or density
rules on the core. Magic's `antennacheck`, run by hand on the GDS on 2026-12-20, reported no
violation.

## Model of errors and noise

model/kutbeam_model.py computes the LNA's noise from its parts, the kT/C of the sampling folded
into the band, the residual charge injection and clock feedthrough of a cell as pedestal and gain
error, and the channel gain. It gives the channel's noise at codes 0 to 6, where the read switch
stays closed to the end of the slot, and at code 7, where the bus holds the sample alone, and
judges the worse of the two. `make noise-check` checks its folding of the LNA's noise against a
seeded transient of the whole channel. Its testbench, `benches/model_bench.py`, runs block decks at each
corner through signoff and passes their parameters to the model: the LNA's operating point, bias
resistors and node capacitances, a flicker coefficient from a single-device `.noise` run, the
core's hold and bus capacitances, and one cell written and read with the phase driver's own edges
at two input levels. It never reads the transistor `.noise` result that it is compared with, so
the comparison (`noise_error_db`) can fail. It prints its parameters beside its figures, and
`make model-records` prints the gain over the band and the cell's error against input level.

## Nine-channel group

Nine channels on one summing bus form the micro-beamformer of a 3 x 3 sub-array. The group top
holds nine channel cores, the summing bus with its estimated route (a paired route with a VSS
line between its nets and outer shields, 240 fF a side), the shared select and clock routes, one
V/I converter biased from channel 1's IVI, and the group sequencer through d_cosim. Each
channel's share of its own sample is about 1/10.8 of the bus, so nine aligned echoes read about
0.5 dB under the single channel's gain (19.09 against 19.57 dB at tt).

| pin | direction | function |
|---|---|---|
| IN1..IN9, IBIAS1..IBIAS9 | input | the nine elements and their 10 uA references |
| CLK | input | 25 MHz sample clock |
| RST_N | input | power-on reset, active low; clears every flop, and the slots wait for the first load |
| PD | input | sleep; clears the slots and the wake timer, keeps every code |
| SDI, SHIFT | input | serial codes, 36 bits shifted on rising CLK while SHIFT is high, channel 9's mute bit first |
| LOAD | input | copies the shift register into a holding register, which the slots take at the next frame |
| SDO | output | serial codes to the next group, through a lock-up latch open while CLK is low |
| IOUTP, IOUTN | output | the group's output current |

A line's codes shift in while the previous line is received. LOAD on any edge fills the holding
register, the code register takes it at the edge that starts slot 7, and all nine channels use
the new codes from the next slot 0. The datasheet's section "Nine-channel group" has the
waveform table of one load.

The group's configuration (signoff/kutbeam_group.toml) judges it with rows of the project's
own. CI runs its power-down, gain-spread, muted-gain and sequencer rows. A nine-channel transient
costs about 500 CPU-s per simulated microsecond while the delay lines run, and the beamforming
testbench alone 21 to 34 CPU-minutes a corner, so `make group-corners` runs it, its case with
channels 1, 3, 7 and 9 muted and the misaligned testbench at all three corners
(sweeps/group_corners.toml, recorded in doc/group_corners.rst).

A muted channel reads no cell, so the summing bus averages over fewer cells and every other
channel's gain rises while the mute lasts, as do the silent slots after a code increase (a
fault found in review). The rows `muted_one_shift` and `muted_four_shift` hold that rise to
+-0.3 dB and are missed: +0.82 to +0.85 dB with one channel muted and +3.87 to +4.08 dB with
four. Three attempts to keep a muted channel's cell on the bus as an empty load each let that
channel's own sample through, because the equalize and the read switch cannot empty a cell in
the time they have (doc/design_notes.rst, "Gain with channels muted: three attempts"), so the
rows stay in signoff/pending.

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| group_aligned_gain, element 1's IN to the sampled summing bus, nine aligned echoes | 16.5 to 23.5 dB | 19.09 | 20.55 | 17.22 | group corners, c40663b |
| group_sum_delay, aligned sum against channel 1's LNA output less 320 ns | at most 2 ns | 0.06 | 0.13 | 0.06 | group corners, c40663b |
| group_coherent_gain, aligned output over one channel's own | 18.58 to 19.58 dB | 19.07 | 18.98 | 19.06 | group corners, c40663b |
| group_misaligned_gain, the same echoes with every code at 0 | at most 6.5 dB | 2.98 | 3.52 | 1.35 | group corners, c40663b |
| group_muted_ratio, channels 1, 3, 7 and 9 muted, aligned over one channel's own | 13.48 to 14.48 dB | 13.98 | 13.98 | 13.97 | group corners, c40663b |
| group_active_power, a ninth of the group's VDD power | at most 600 uW | 254 | 235 | 275 | group corners, c40663b |
| group_pd_current, a ninth of the group's VDD current asleep | at most 2 uA | 0.00004 | 0.00015 | 0.042 | CI, 39493c1 |
| gain_spread, sigma of one channel's gain over 30 mismatch samples | at most 0.1 dB | 0.085 | 0.085 | 0.079 | CI, 39493c1 |
| muted_one_shift, one channel's gain with one other muted, against all read | -0.3 to 0.3 dB | 0.84 | 0.85 | 0.82 | CI, 39493c1, missed |
| muted_four_shift, the same with four muted | -0.3 to 0.3 dB | 3.98 | 4.08 | 3.87 | CI, 39493c1, missed |
| group noise (model, no row), at IN, worse code | | 7.8 uVrms | 6.2 uVrms | 10.4 uVrms | CI, 39493c1 |

"Group corners" is `make group-corners` on commit c40663b (the circuits of the CI run of
39493c1), on 2026-12-21. With channels 1, 3, 7 and 9 muted the lone channel's gain there read
3.9 to 4.0 dB over its gain with all nine read, the open fault above. The gain spread of +-0.3 dB at 3 sigma is held as a sigma of
0.1 dB. It first read 0.18 to 0.21 dB, nearly all of it the bias mirror's spread of the LNA's
current, and the mirror's devices now take 16 times the area.

## Sequencers

The single channel and the nine-channel group share one slot core (rtl/slot_core.sv): a slot
counter and write pointer, and for each channel a read pointer with a fresh bit a cell, so that
a cell is read only once after each write. After a code increase the channel stays silent for
the slots that have no fresh sample instead of repeating old ones. After a PD release the slots
start two clock edges after wake_n rises, so the delay line idles through the 4 us wake window.
Each slot's selects leave on the falling clock edge half a period ahead of the slot, and the
phase driver latches both in one window that closes 2.9 to 5.6 ns after its own edge, so they
have about half a period to spare on either side and the clock may be high for 10 to 30 ns. rtl/sequencer.sv is the
channel's, with its code on D2..D0. rtl/group_sequencer.sv is the group's: nine read pointers
with a mute bit each, a 36-bit serial code chain with a holding register that the slots take at
the next frame, SDO through a lock-up latch, RST_N and PD. The datasheet gives its pins, the
code-loading timing and what RST_N and PD keep.

`benches/sequencer_tb.sv` checks the channel's sequencer against a reference model of the slot
sequence, with reset cases (PD high from t = 0, a clock stopped in power-down, PD pulses shorter
than a clock period) and code changes at a wrap (0 to 7, 7 to 0 and every pair of codes).
`benches/group_sequencer_tb.sv` checks the group's, two instances chained through SDO with
their clocks 0.5 ns apart, in 16 cases: reset by RST_N from t = 0, wake timing, PD pulses,
codes kept and loaded through PD, loads between wraps while shifting goes on, code changes and
mute on every channel. `benches/seq_bench.py` runs either in Icarus (`group` for the group's)
and prints its failures and unknown outputs. A planted fault (a read that never clears its
fresh bit) must make the group's testbench fail.

`flow/run.py` takes a sequencer through the stock OpenROAD flow on sky130hd, repaired and
timed at the slow and fast Liberty corners with a 5% derate, and prints the router's DRC
markers, antenna violations and unrouted nets with the worst setup and hold slack. Its layout
and reports stay in build/. The selects' output budgets come from the phase driver's latch
windows (datasheet, "Timing").

## Use

    make sim     # the channel testbench at tt: a 6 MHz burst through the whole channel at code 3, about 2 minutes
    make test    # tests of the measurement code and model, signoff run of every configuration in signoff/, signoff/pending

`make` builds the sequencer for ngspice's Icarus co-simulation and draws the core
(`make layout`, build/layout/delay_core.gds). `make test` is what CI runs (`.ci/run`), and it
prints signoff/pending, the list of every limit not yet met and every part not yet built. These
runs stay outside CI, and their results are recorded in doc/:

    make crossed          # every testbench once at the seven crossed corners, pedestal with 10 samples (doc/crossed_corners.rst)
    make crossed-short    # lna_noise, model, channel and phase alone at the seven crossed corners (doc/crossed_corners.rst)
    make group-corners    # the group's beamforming testbench, with and without mutes, and the misaligned one at the three locked corners (doc/group_corners.rst)
    make wake-long        # the wake testbench to 31 us at the three locked corners (doc/design_notes.rst)
    make model-records    # the model's gain over the band and a cell's error against input level (doc/datasheet.rst)
    make noise-check      # the LNA's folded noise from seeded transients at tt against the model, 6 seeds (doc/design_notes.rst)
    make datasheet-plots  # the datasheet's curves, from their own testbench runs (installs matplotlib)
    make plots            # the layout plot, from the GDS with KLayout's Python module ($PYTHON_EXE)
    make flow             # the channel's sequencer through the stock OpenROAD flow, into build/flow/
    make flow-group       # the group's sequencer through the same flow, into build/flow_group/
    make test-rtl         # the channel's and the group's sequencer testbenches alone in Icarus

`.ci/run` prints its wall time and the CPU time of each signoff run. `make signoff` runs the
channel's configuration on all cores but one and the other two one after another on the last.
The CI run of 2026-12-21 on commit 39493c1 took 744 s on 8 cores, with 89.3 CPU-minutes of
signoff (75.1 for the channel, 2.7 for the core, 11.5 for the group) against a ceiling of 160,
so a 2-core machine needs about 45 minutes. The CI run of commit e363f3e, which changed only
documents, read the same figures in 950 s and 113.2 CPU-minutes, and the CI run of commit
a807e4d took 1252 s and 139.2 CPU-minutes. Most of the difference is the delay line idling through the wake window, which
every whole-channel testbench passes, and the machine's speed, which varies by up to a sixth
from run to run under full load. doc/design_notes.rst holds the CPU time of every testbench at
every corner, with the room this leaves for the near-field mode and the drawn front end.

The project needs these tools on the machine: ngspice 45 with its Icarus co-simulation library,
Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen
and KLayout (which signoff runs for DRC, LVS and extraction), Python 3 with NumPy and pytest,
GNU time, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only
a `signoff run` whose last line is `SIGNOFF PASS` is signed off.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, the channel core, the channel top `kutbeam.spice` and the group top `kutbeam_group.spice` |
| rtl/ | the shared slot core, the channel's and the group's sequencers, and their co-simulation wrappers |
| benches/ | ngspice testbenches, `measure.py`, which turns their records into figures, the core's capacitance testbench, the model's block testbenches and the sequencer's testbench |
| model/ | the Python model of errors and noise |
| flow/ | the sequencers' OpenROAD configurations, constraints, hooks and run script |
| layout/ | the Magic Tcl script of the drawn core, and the script that plots a GDS |
| tests/ | pytest tests of the measurement code, the model and the plot readers, their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | the configurations that CI runs, the locked limits and the pending list |
| sweeps/ | configurations of the runs outside CI, and the scripts that tabulate their figures, the datasheet's table and the CPU time of a signoff run |
| doc/ | datasheet with its curves and their script, design review, design notes and the crossed-corner and group-corner records |
