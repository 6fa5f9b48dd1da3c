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

RESULTS_TABLE

## Use

    make sim     # the channel testbench at tt: a 6 MHz burst through the whole channel at code 3
    make test    # measurement and sequencer tests, then signoff run signoff/kutbeam.toml, then signoff/pending

`make` builds the sequencer for ngspice's Icarus co-simulation. `make test` is what CI runs
(`.ci/run`), and it prints signoff/pending, the list of every limit not yet met and every part not
yet built.

The project needs these tools on the machine: ngspice 45 with its Icarus co-simulation library,
Icarus Verilog, Yosys, Python 3 with NumPy and pytest, the SKY130 PDK under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a `signoff run` whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list, which is the state of the work until that list is empty.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, and the channel top `kutbeam.spice` |
| rtl/ | the sequencer and its co-simulation wrapper |
| benches/ | ngspice testbenches and `measure.py`, which turns their records into figures |
| tests/ | pytest tests of the measurement code, Icarus tests of the sequencer, and their inputs in tests/cases |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
