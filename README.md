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
   | delay_core: 8 x delay_cell|<----------------+
   | write bus -> 250 fF MIM   |
   | -> read bus, bus equalize |
   +------+----------+---------+
          | busp     | busn
       +--+----------+--+
       |  vi_converter  |<-- ivi
       +--+----------+--+
          | IOUTP    | IOUTN  --> summing node (sum_load in testbenches)
```

## Results

Every figure below comes from `signoff run signoff/kutbeam.toml` in the CI run of 2026-12-20
(`.ci/run` in a clean clone), on the schematic (no block is drawn yet), at the three corners of
the lock: tt (1.8 V, 27 C), ss_cold (1.7 V, -10 C, high resistor and capacitor values) and
ff_hot (1.9 V, 85 C, low values). The run ended in `SIGNOFF OPEN`, because the rows of the model
and of the sequencer's testbench and flow have no bench yet. The planted fault
(`tests/faults/lna_load_length.patch`, the signal half's load drawn at a tenth of its length) was
caught by the lna_noise row at every corner.

| row | limit | worst | at | range over corners | status |
|---|---|---|---|---|---|
| gain_6mhz, IN to sampled delay-line output at 6 MHz | 16.5 to 23.5 dB | 22.33 dB | ss_cold | 18.77 to 22.33 dB | met on the schematic |
| lna_noise, referred to IN, 4.5 to 7.5 MHz | at most 14 uVrms | 10.68 uVrms | ff_hot | 7.98 to 10.68 uVrms | met on the schematic |
| delay_step, codes 1 to 7 against code 0 | at most 2 ns | 0.24 ns | tt | 0.14 to 0.24 ns | met on the schematic, not yet on the extracted core |
| pedestal, 3 sigma of 30 mismatch samples | at most 4 mV | 1.12 mV | ss_cold | | met on the schematic, not yet on the extracted core |
| wake, output 5 us after power-down release | at most 1 mV | 0.0033 mV | ss_cold | 0.00003 to 0.0033 mV | met on the schematic |
| active_power | at most 600 uW | 295 uW | tt | | met on the schematic |
| pd_current, CLK running | at most 2 uA | 0.090 uA | ss_cold | 0.011 to 0.090 uA | met on the schematic |
| function_tt, code 3 delay | 158 to 162 ns | 160.08 ns | tt | | met on the schematic |
| function, code 3 delay | 158 to 162 ns | 160.20 ns | ss_cold | 160.08 to 160.20 ns | met on the schematic |
| hd2 (stretch), 2 mV peak | at most -35 dBc | -42.9 dBc | ss_cold | -45.8 to -42.9 dBc | met on the schematic |
| model_noise, channel_noise (stretch) | | | | | the model is not built yet |
| seq_bench_failures, seq_reset_unknowns | | | | | the command bench is not built yet |
| seq_violations, seq_setup_slack, seq_hold_slack | | | | | the flow is not run yet |

The power rows count the VDD supply alone: the LNA, the bias mirror's outputs, the V/I converter
and the phase driver. The sequencer sits on the chip's digital supply and is not counted. The
10 uA reference into IBIAS comes from the bench's own supply and flows in power-down too. The
power testbench prints it beside the rows, 17 to 19 uW while active and 10 uA in power-down
(`ref_active_uw`, `ref_pd_ua`). Active power is taken over the microsecond after wake_n rises,
and the power-down current from 2 us after PD, with CLK running throughout.

The same run printed figures that no row judges. The old-sample echo of the codes testbench was
0.027 to 0.039% of the main output. The 5 mV peak tone of the hd2 testbench gave -34.8 dBc of HD2
at ss_cold and at most 0.017 dB of gain compression at any corner. The wake testbench's
differential output moved by at most 0.0024 mV over the last microsecond of its record.

`make crossed` of 2026-12-20 ran every testbench at seven crossed corners (sf cold and ff cold
with passives high, ff hot at 1.7 V, ss and fs hot at 1.7 and 1.9 V with passives low), and every
row held at each of them. The tightest was the gain at ff_cold, 22.62 dB against 23.5 dB.
doc/crossed_corners.rst records every figure with its margin.

## Use

    make sim     # the channel testbench at tt: a 6 MHz burst through the whole channel at code 3
    make test    # measurement and sequencer tests, signoff run of every configuration in signoff/, signoff/pending

`make` builds the sequencer for ngspice's Icarus co-simulation. `make test` is what CI runs
(`.ci/run`), and it prints signoff/pending, the list of every limit not yet met and every part not
yet built. Two longer runs stay outside CI, and their results are recorded in doc/:

    make crossed    # every testbench once at the seven crossed corners, pedestal with 10 samples (doc/crossed_corners.rst)
    make wake-long  # the wake testbench to 31 us at the three locked corners (doc/design_notes.rst)

`.ci/run` prints its wall time and the CPU time of each signoff run. The CI run of 2026-12-20
in a clean clone took 1009 s on 8 cores, with 107.6 CPU-minutes of signoff against a ceiling of
120. A second clean-clone run of the same day on the final commit printed the same figures but
took 1550 s and 164.9 CPU-minutes, because the machine's speed under full load varies from run to
run. doc/design_notes.rst holds the CPU time of every testbench at every corner.

The project needs these tools on the machine: ngspice 45 with its Icarus co-simulation library,
Icarus Verilog, Yosys, Python 3 with NumPy and pytest, GNU time, the SKY130 PDK under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list, which is the state of the work until that list is empty.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the channel top `kutbeam.spice` |
| rtl/ | the sequencer and its co-simulation wrapper |
| benches/ | ngspice testbenches and `measure.py`, which turns their records into figures |
| tests/ | pytest tests of the measurement code, Icarus tests of the sequencer, their inputs in tests/cases, and the planted faults in tests/faults |
| signoff/ | the configurations that CI runs, the locked limits and the pending list |
| sweeps/ | configurations of the runs outside CI, and the scripts that tabulate their figures and the CPU time of a signoff run |
| doc/ | design review, design notes and the crossed-corner record |
