# kutbeam

kutbeam is the receive channel of a 3D trans-esophageal echocardiography probe ASIC, built as an
analog hard macro in SKY130. A PMOS common-source LNA with a matched replica amplifies the
transducer's echo. An eight-cell pipeline-operated sample-and-hold delay line, clocked at 25 MHz,
stores it and hands it out 40(code + 1) ns later (40 to 320 ns, set by D2..D0). A degenerated
differential pair turns the delayed voltage into a current for the group's summing node. The
channel sleeps between frames, and a SystemVerilog sequencer makes the write and read phases and
times the wake-up switch after power-down. Every block is hand-written SPICE on the kit's 1.8 V
devices, for 1.7 to 1.9 V and -10 to 85 C.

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
   | units a side, write bus,  |
   | read bus, bus equalize    |
   +------+----------+---------+
          | busp     | busn
       +--+----------+--+
       |  vi_converter  |<-- ivi
       +--+----------+--+
          | IOUTP    | IOUTN  --> summing node (sum_load in testbenches)
```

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

## Results

The channel rows are judged in `signoff run signoff/kutbeam.toml`, in which delay_core is
simulated from its extraction and every other block from its schematic. The figures below come
from the CI run of 2026-12-20 (`.ci/run` in a clean clone), at the three corners of the lock: tt
(1.8 V, 27 C), ss_cold (1.7 V, -10 C, high resistor and capacitor values) and ff_hot (1.9 V,
85 C, low values). The run ended in `SIGNOFF OPEN`, because the rows of the model and of the
sequencer's testbench and flow have no bench yet. Both planted faults were caught at every
corner: the LNA load drawn at a tenth of its length by the lna_noise row, and the missing bus
shield by the core's held_spread row. The last column gives the same rows with the core's
schematic (`signoff sim` of every testbench with `--schematic`, 2026-12-20), which carries no
wiring inside the core.

| row | limit | worst | at | range over corners | judged on | with the core's schematic |
|---|---|---|---|---|---|---|
| gain_6mhz, IN to sampled delay-line output at 6 MHz | 16.5 to 23.5 dB | 18.05 dB | ff_hot | 18.05 to 21.62 dB | extracted core | 18.78 to 22.34 dB |
| lna_noise, referred to IN, 4.5 to 7.5 MHz | at most 14 uVrms | 10.69 uVrms | ff_hot | 7.98 to 10.69 uVrms | extracted core | 7.98 to 10.68 uVrms |
| delay_step, codes 1 to 7 against code 0 | at most 2 ns | 0.34 ns | ff_hot | 0.27 to 0.34 ns | extracted core | 0.14 to 0.23 ns |
| pedestal, 3 sigma of 30 mismatch samples | at most 4 mV | 0.72 mV | ss_cold | 0.38 to 0.72 mV | extracted core | 1.14 mV at ss_cold |
| wake, output 5 us after power-down release | at most 1 mV | 0.068 mV | ss_cold | 0.063 to 0.068 mV | extracted core | 0.00003 to 0.0033 mV |
| active_power | at most 600 uW | 298 uW | tt | | extracted core | 295 uW |
| pd_current, CLK running | at most 2 uA | 0.090 uA | ss_cold | 0.011 to 0.090 uA | extracted core | 0.011 to 0.090 uA |
| function_tt, code 3 delay | 158 to 162 ns | 160.06 ns | tt | | extracted core | 160.05 ns |
| function, code 3 delay | 158 to 162 ns | 160.31 ns | ss_cold | 160.06 to 160.31 ns | extracted core | 160.05 to 160.21 ns |
| hd2 (stretch), 2 mV peak | at most -35 dBc | -45.1 dBc | ss_cold | -47.3 to -45.1 dBc | extracted core | -44.4 to -42.9 dBc |
| model_noise, channel_noise (stretch) | | | | | | the model is not built yet |
| seq_bench_failures, seq_reset_unknowns | | | | | | the command bench is not built yet |
| seq_violations, seq_setup_slack, seq_hold_slack | | | | | | the flow is not run yet |

The core's own configuration, `signoff run signoff/delay_core.toml`, ended in `SIGNOFF PASS` in
the same CI run: no DRC error in either deck, an LVS match, and its two rows met.

| row of delay_core | limit | worst | at | range over corners |
|---|---|---|---|---|
| held_spread, held pedestal of each cell against the mean, nominal devices | at most 0.5 mV | 0.33 mV | ss_cold | 0.10 to 0.33 mV |
| read_bus, Cground + 2 Cmutual + switches inside the core, larger side | at most 32 fF | 31.3 fF | ss_cold | 30.3 to 31.3 fF |

The extracted core lowers the gain by about 0.7 dB, because its bus wiring adds to the read
loss, and it lowers the pedestal spread, because the heavier bus takes a smaller step from each
read switch's charge. The design notes give the reasons for the other moves.

The power rows count the VDD supply alone: the LNA, the bias mirror's outputs, the V/I converter
and the phase driver. The sequencer sits on the chip's digital supply and is not counted. The
10 uA reference into IBIAS comes from the bench's own supply and flows in power-down too. The
power testbench prints it beside the rows, 17 to 19 uW while active and 10 uA in power-down
(`ref_active_uw`, `ref_pd_ua`). Active power is taken over the microsecond after wake_n rises,
and the power-down current from 2 us after PD, with CLK running throughout.

The same run printed figures that no row judges. The old-sample echo of the codes testbench was
0.23 to 0.26% of the main output, against 0.03 to 0.04% with the core's schematic, because the
drawn hold nodes and write pair carry about 30 fF more each. The 5 mV peak tone of the hd2
testbench gave -35.5 dBc of HD2 at tt and at most 0.013 dB of gain compression at any corner. The
wake testbench's differential output moved by at most 0.0031 mV over the last microsecond of its
record.

`make crossed` of 2026-12-20 ran every testbench at seven crossed corners (sf cold and ff cold
with passives high, ff hot at 1.7 V, ss and fs hot at 1.7 and 1.9 V with passives low), with the
extracted core, and every row held at each of them. The tightest was the gain at ss_hot_1v7,
17.63 dB against 16.5 dB. doc/crossed_corners.rst records every figure with its margin.

## Use

    make sim     # the channel testbench at tt: a 6 MHz burst through the whole channel at code 3
    make test    # measurement and sequencer tests, signoff run of every configuration in signoff/, signoff/pending

`make` builds the sequencer for ngspice's Icarus co-simulation and draws the core
(`make layout`, build/layout/delay_core.gds). `make plots` redraws the committed layout plot from
that GDS with KLayout's Python module (`$PYTHON_EXE`). `make test` is what CI runs
(`.ci/run`), and it prints signoff/pending, the list of every limit not yet met and every part not
yet built. Two longer runs stay outside CI, and their results are recorded in doc/:

    make crossed    # every testbench once at the seven crossed corners, pedestal with 10 samples (doc/crossed_corners.rst)
    make wake-long  # the wake testbench to 31 us at the three locked corners (doc/design_notes.rst)

`.ci/run` prints its wall time and the CPU time of each signoff run. The CI run of 2026-12-20
in a clean clone took 907 s on 8 cores, with 89.8 CPU-minutes of signoff (87.1 for the channel,
2.7 for the core) against a ceiling of 120. A second clean-clone run the same day, on the commit
that folded the core script's riser and clock-drop code into procedures (same GDS), printed the
same figures in 1044 s and 101.3 CPU-minutes. The machine's speed under full load varies by up to
half from run to run, so the same run can take half as long again. doc/design_notes.rst holds the
CPU time of every testbench at every corner.

The project needs these tools on the machine: ngspice 45 with its Icarus co-simulation library,
Icarus Verilog, Yosys, Magic, Netgen and KLayout (which signoff runs for DRC, LVS and
extraction), Python 3 with NumPy and pytest, GNU time, the SKY130 PDK under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list, which is the state of the work until that list is empty.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the channel top `kutbeam.spice` |
| rtl/ | the sequencer and its co-simulation wrapper |
| benches/ | ngspice testbenches, `measure.py`, which turns their records into figures, and `core_caps.py`, the core's capacitance testbench |
| layout/ | the Magic Tcl script of the drawn core, and the script that plots a GDS |
| tests/ | pytest tests of the measurement code, Icarus tests of the sequencer, their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | the configurations that CI runs, the locked limits and the pending list |
| sweeps/ | configurations of the runs outside CI, and the scripts that tabulate their figures and the CPU time of a signoff run |
| doc/ | design review, design notes, the crossed-corner record and the layout plot |
