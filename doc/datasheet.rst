kutbeam receive channel
=======================

kutbeam is one receive channel of a 3D trans-esophageal echocardiography probe ASIC, built as an
analog hard macro in SKY130 on the kit's 1.8 V devices. It amplifies the echo of one transducer
element, delays it by 40 to 320 ns in steps of 40 ns, and hands it to the group's summing node
as a differential current. Nine channel cores with their read buses tied into one summing bus,
one V/I converter and one sequencer form the nine-channel group, the micro-beamformer of a 3 x 3
sub-array (section "Nine-channel group").

The echo enters a PMOS common-source LNA whose matched replica half gives the negative side of a
pseudo-differential signal. An eight-cell sample-and-hold delay line, clocked at 25 MHz, writes
the LNA's output into one cell in each 40 ns slot and reads, by charge sharing onto a read bus,
the cell written ``code + 1`` slots earlier. A source-degenerated PMOS pair turns the bus
voltage into the output current. A bias mirror feeds the LNA and the converter from one
reference current, and a wake switch shorts the LNA's gate bias resistors for 4 us after each
power-down, so the channel is settled before the next echo. The sequencer, which makes the
selects and the wake timing, is SystemVerilog on the chip's digital supply.

::

   IN --> LNA (signal + replica) --> delay core: 8 cells x 2 x 250 fF --> V/I --> IOUTP, IOUTN
             ^ bias and wake switch        ^ WR0..7, RD0..7, EQ
             |                             |
         bias mirror <-- IBIAS         phase driver <-- CLK, selects <-- sequencer <-- PD, D2..D0

Pins
----

========  =========  ======================================================================
pin       direction  function
========  =========  ======================================================================
VDD       supply     1.7 to 1.9 V for the LNA, bias, delay line, phase driver and V/I
VSS       supply     ground and substrate
IN        input      transducer electrode; DC set inside through 510 kOhm to the LNA bias
IBIAS     input      10 uA reference into the pin, sunk to VSS, also in power-down
CLK       input      25 MHz sample clock, high for 10 to 30 ns; rising edges set timing
PD        input      high puts the channel to sleep and resets the sequencer at once, and must be
                     high at power-up
D2..D0    input      delay code; delay = 40 (code + 1) ns
IOUTP     output     output current into the summing node, positive side
IOUTN     output     output current into the summing node, negative side
========  =========  ======================================================================

The sequencer is placed beside the macro on the digital supply. Its outputs (wr_sel[7:0],
rd_sel[7:0], run and wake_n) drive the phase driver and the wake switch inside the macro.

Operating conditions
--------------------

========================  ======================================================================
quantity                  condition
========================  ======================================================================
supply                    1.7 to 1.9 V
temperature               -10 to 85 C
reference current         10 uA into IBIAS
clock                     25 MHz, rise and fall about 0.2 ns, high for 10 to 30 ns a period
source                    transducer of 2.5 kOhm at its 6 MHz series resonance, Q of 2
                          (Butterworth-Van Dyke model: Rs 3.95 kOhm, Ls 210 uH, Cs 3.35 pF, Cp 8.2 pF)
signal                    up to 5 mV peak at IN in the 4.5 to 7.5 MHz band
load                      summing node near 0.3 V, 30 kOhm and 1 pF a side in the testbenches
========================  ======================================================================

Timing
------

A slot is one clock period from a rising CLK edge. In slot ``m`` the channel writes cell
``m mod 8`` and reads cell ``(m - code - 1) mod 8``. Within a slot the phase driver first
equalises the read bus, then closes the read cell's switch, and then lets the written cell track
the LNA until the next edge, where it samples. The read switch stays closed until just after the
next edge, so the read cell's hold capacitor stays on the bus for the whole slot (the held read)
and the bus never samples its own kT/C. Sampled just before a rising edge, the bus therefore
carries the LNA output of exactly ``40 (code + 1)`` ns before. Code 7 reads a cell that is
rewritten in the same slot, so there the read switch opens at the end of the read phase, before
the write, and the bus holds the sample on its own.

The sequencer sends the selects of each slot on the falling CLK edge half a period ahead of it,
and the phase driver holds them in latches that share one window, open from just after the
rising edge until just before the read phase. The write gate stays shut through that window, so
a write select that moves there cannot open a cell early. The read select latch is dynamic: its
pass gate holds the select on the read gate's inputs for at most one slot. While RUN is low the
window is always open, so in power-down the gates follow the sequencer's selects, which are all
low. A select that changes while its latch is closed reaches the gates only in the next window,
so the new read select, which arrives about 20 ns before the edge, never opens the new cell
while the old cell's held read is still closed. One that arrived after the window had closed
would leave the previous slot's cell selected for the whole slot, which the select timing below
rules out.

Because the selects move on the falling edge and the window closes at most 5.57 ns after the
rising edge, the clock's high and low times matter only at their extremes. The phase testbench
runs the select pattern with CLK high for 10, 20 and 30 ns of the 40 ns period at every locked
and crossed corner, and every slot writes and reads the cells that its selects ask for. CLK must
therefore be high for 10 to 30 ns. Outside that range the margins shrink: a high time below the
window's closing plus the sequencer's clock-to-output lets a latch take the next slot's select,
and a low time below the sequencer's select delay lets a select arrive after the window.

The windows below come from the phase testbench in the CI run of commit 39493c1
(2026-12-21), which drives the phase driver with an ideal 25 MHz clock and ideal selects and
loads it with the extracted delay core and the channel top's route estimates. Times are in ns
after the rising CLK edge, each taken at half of VDD. HOLD is the held read window, which the
edge pulse ends, and the select window is where both select latches are open.

=======  =========  ======  ==========  ==========  =====  =================  =====  =================
corner   EQ         HOLD    select      read phase  RD     held read closes   WR     WR closes
                    falls   window      opens       opens  (after next edge)  opens  (after next edge)
=======  =========  ======  ==========  ==========  =====  =================  =====  =================
tt       0.75-2.72  0.31    0.65-3.96   3.95        4.38   0.66               11.20  0.30
ss_cold  1.01-3.52  0.39    0.86-4.97   4.96        5.57   0.88               14.10  0.39
ff_hot   0.59-2.24  0.25    0.52-3.34   3.33        3.65   0.52               9.40   0.25
=======  =========  ======  ==========  ==========  =====  =================  =====  =================

The select window opens 0.27 to 0.47 ns after HOLD has fallen, so the held read of the old cell
has ended before a latched select can change, and it closes within 0.01 ns of the read phase's
opening. EQ ends 1.66, 2.05 and 1.41 ns before the read opens at tt, ss_cold and ff_hot. The
write select latch takes its select 0.61 to 1.03 ns after the edge, while SLOT still holds every
write gate shut.

A select must be settled at the phase driver's pins before the window closes after the next
edge, less the latch's setup, and must not change before the window of the current slot has
closed. With 0.2 ns allowed for the setup, the latest settling times after the phase driver's
own edge are below. In a group the phase drivers' clocks may differ from the sequencer's by up
to 0.5 ns, which the group's figures subtract as well.

=======  ============  ================  ================
corner   window        select settles,   select settles,
         closes        channel           group
=======  ============  ================  ================
tt       3.96          3.76              3.26
ss_cold  4.97          4.77              4.27
ff_hot   3.34          3.14              2.64
=======  ============  ================  ================

Both sequencers' SDCs take bounds around these closings that also hold at the seven crossed
corners (``make crossed-short``, below): the window closes between 2.7 and 5.8 ns after the
edge, for the read and the write selects alike. The phase testbench's rows
``read_latch_window`` and ``write_latch_window`` keep the circuit inside these bounds at every
locked corner. A select leaves on the falling edge, so in a group a select must reach the pins
between 6.5 ns after the edge ahead of its slot (5.8 + 0.5 + 0.2, the current slot's latch in a
lagging phase driver) and 2.0 ns after its slot's edge (2.7 - 0.5 - 0.2, in a leading one). That
leaves about half a period on either side for the sequencer's clock tree, clock to output and
routes.

The latch's own setup was found by moving the read select of one slot in a scratch copy of the
phase testbench (``signoff sim``, 2026-12-20). A select that crosses half of VDD 0.16, 0.16 and
0.11 ns before the latch closes at tt, ss_cold and ff_hot is read in its slot, and one 0.05 ns
later is not. Between the two, at tt, the latch was left undecided, and both the old and the
new cell were read for the rest of the slot. The 0.2 ns therefore covers the latch's setup with
0.04 to 0.09 ns to spare.

Power-down and wake:

- PD is the sequencer's only reset, so it must be high while the supply comes up, or be pulsed
  once before the first frame. Otherwise some power-up states of the sequencer's flops keep RUN
  low and the delay line idle until the first PD.
- PD high turns off the bias mirror's outputs, the LNA and the V/I converter, and resets every
  flop of the sequencer at once. The clock may stop while PD is high, and a PD pulse shorter
  than a clock period still resets the channel.
- After PD falls, wake_n stays low for 100 clock cycles (4.0 us) from the second rising CLK
  edge, while the wake switch shorts the gate bias resistors. The clock must run from PD's fall
  on.
- The delay line idles through the wake window. The second rising edge after wake_n rises
  releases the slots (RUN rises), and slot 0 starts on the next edge, the 105th after PD falls
  (4.18 us after it in the testbenches). The output is within 1 mV of its settled value 5 us
  after PD falls.
- The code is loaded at the release edge and at each wrap of the slot counter, so a change on
  D2..D0 takes effect at the next frame of eight slots. The read selects stay low until
  ``code + 1`` slots after release, so the bus stays equalised until the first valid sample.
- A cell is read only once after each write. After a code increase from k to k' the channel
  reads nothing for k' - k slots instead of repeating samples it has already read, and after a
  decrease it skips the samples in between.

Performance
-----------

Every row of the specification is judged by ``signoff run signoff/kutbeam.toml`` at the three
corners of the lock: tt (1.8 V, 27 C), ss_cold (1.7 V, -10 C, resistors and capacitors high) and
ff_hot (1.9 V, 85 C, low). The delay core's own rows come from ``signoff run
signoff/delay_core.toml``, and the group's power-down, spread, muted-gain and sequencer rows
from ``signoff run signoff/kutbeam_group.toml``; the group's beamforming rows run behind ``make
group-corners``. The locked-corner figures below are those of the CI run of 2026-12-21 on commit
39493c1 (``.ci/run`` in a clean clone, 744 s on 8 cores), in which the channel's and the core's
configurations ended in ``SIGNOFF PASS`` and the group's in ``SIGNOFF OPEN``, with its two
muted-gain rows missed and pending. The group's beamforming rows come from the run of ``make
group-corners`` recorded in doc/group_corners.rst, and the crossed corners from ``make
crossed-short`` (lna_noise, model, channel and phase at seven crossings), both on the same
design. The rows that it does not run say so, and the crossed-corner record keeps the full
``make crossed`` of an earlier design. The table was printed by ``sweeps/datasheet_table.py``
from the runs' ``values.csv``, and its last column names the run of each figure.

The last column says what each figure is computed on. The channel rows simulate the delay core
from its extracted layout and every other block from its schematic, with the channel top's
estimated route loads between blocks. The model rows come from the Python model with
parameters from block testbenches at that corner (model_noise compares it with a transistor
``.noise`` run), and the sequencer's rows from its RTL in Icarus and from its routed layout
after the stock OpenROAD flow, timed at the flow's own slow and fast Liberty corners with a 5%
derate.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unit
     - tt
     - ss_cold
     - ff_hot
     - crossed corners, least margin
     - from
     - run
   * - gain_6mhz
     - 16.5 to 23.5
     - dB
     - 19.57
     - 21.13
     - 17.66
     - 17.32 at ss_hot_1v7
     - extracted core and schematic blocks
     - CI run of 39493c1, make crossed-short on c40663b
   * - lna_noise
     - at most 14
     - uVrms
     - 9.138
     - 8.039
     - 10.86
     - 10.97 at ss_hot_1v7
     - extracted core and schematic blocks
     - CI run of 39493c1, make crossed-short on c40663b
   * - delay_step
     - at most 2
     - ns
     - 0.1813
     - 0.2101
     - 0.1869
     - not run
     - extracted core and schematic blocks
     - CI run of 39493c1
   * - pedestal
     - at most 4
     - mV
     - 0.4791
     - 0.7388
     - 0.3139
     - not run
     - extracted core and schematic blocks
     - CI run of 39493c1
   * - wake
     - at most 1
     - mV
     - 0.02181
     - 0.08239
     - 0.01784
     - not run
     - extracted core and schematic blocks
     - CI run of 39493c1
   * - active_power
     - at most 600
     - uW
     - 302.5
     -
     -
     - not run
     - extracted core and schematic blocks
     - CI run of 39493c1
   * - pd_current
     - at most 2
     - uA
     - 0.0311
     - 0.1022
     - 0.09539
     - not run
     - extracted core and schematic blocks
     - CI run of 39493c1
   * - function_tt
     - 158 to 162
     - ns
     - 160
     -
     -
     - 159.9 at ss_hot_1v9
     - extracted core and schematic blocks
     - CI run of 39493c1, make crossed-short on c40663b
   * - function
     - 158 to 162
     - ns
     - 160
     - 160.2
     - 160
     - 159.9 at ss_hot_1v9
     - extracted core and schematic blocks
     - CI run of 39493c1, make crossed-short on c40663b
   * - model_noise
     - at most 1
     - dB
     - 0.3467
     - 0.3299
     - 0.2532
     - 0.3398 at ff_cold
     - model and transistors
     - CI run of 39493c1, make crossed-short on c40663b
   * - seq_bench_failures
     - at most 0
     -
     - 0
     -
     -
     - not run
     - RTL
     - CI run of 39493c1
   * - seq_reset_unknowns
     - at most 0
     -
     - 0
     -
     -
     - not run
     - RTL
     - CI run of 39493c1
   * - seq_violations
     - at most 0
     -
     - 0
     -
     -
     - not run
     - routed layout
     - CI run of 39493c1
   * - seq_setup_slack
     - at least 0
     - ns
     - 0.543
     -
     -
     - not run
     - routed layout
     - CI run of 39493c1
   * - seq_hold_slack
     - at least 0
     - ns
     - 0.1939
     -
     -
     - not run
     - routed layout
     - CI run of 39493c1
   * - hd2 (stretch)
     - at most -35
     - dBc
     - -44.27
     - -44.64
     - -44.56
     - not run
     - extracted core and schematic blocks
     - CI run of 39493c1
   * - channel_noise (stretch)
     - at most 20
     - uVrms
     - 26.6
     - 20.93
     - 34.92
     - 35.53 at ss_hot_1v7
     - model
     - CI run of 39493c1, make crossed-short on c40663b
   * - read_latch_window
     - 2.7 to 5.8
     - ns
     - 3.956
     - 4.974
     - 3.338
     - 2.94 at ff_cold
     - schematic phase driver, extracted core as load
     - CI run of 39493c1, make crossed-short on c40663b
   * - write_latch_window
     - 2.7 to 5.8
     - ns
     - 3.956
     - 4.974
     - 3.338
     - 2.94 at ff_cold
     - schematic phase driver, extracted core as load
     - CI run of 39493c1, make crossed-short on c40663b
   * - duty_25_wrong_slots
     - at most 0
     - slots
     - 0
     - 0
     - 0
     - 0 at sf_cold
     - schematic phase driver, extracted core as load
     - CI run of 39493c1, make crossed-short on c40663b
   * - duty_50_wrong_slots
     - at most 0
     - slots
     - 0
     - 0
     - 0
     - 0 at sf_cold
     - schematic phase driver, extracted core as load
     - CI run of 39493c1, make crossed-short on c40663b
   * - duty_75_wrong_slots
     - at most 0
     - slots
     - 0
     - 0
     - 0
     - 0 at sf_cold
     - schematic phase driver, extracted core as load
     - CI run of 39493c1, make crossed-short on c40663b
   * - late_select_overlap
     - at most 0
     - ns
     - 0
     - 0
     - 0
     - 0 at sf_cold
     - schematic phase driver, extracted core as load
     - CI run of 39493c1, make crossed-short on c40663b
   * - early_select_overlap
     - at most 0
     - ns
     - 0
     - 0
     - 0
     - 0 at sf_cold
     - schematic phase driver, extracted core as load
     - CI run of 39493c1, make crossed-short on c40663b
   * - gate_noise
     - at most 30
     - uV^2
     - 1.781
     - 1.368
     - 2.529
     - 2.641 at ss_hot_1v7
     - model
     - CI run of 39493c1, make crossed-short on c40663b
   * - supply_rejection
     - at least 30
     - dB
     - 38.11
     - 38.76
     - 37.14
     - 36.87 at ss_hot_1v7
     - schematic LNA, extracted core as load
     - CI run of 39493c1, make crossed-short on c40663b
   * - held_spread
     - at most 0.5
     - mV
     - 0.2568
     - 0.4183
     - 0.1158
     - not run
     - extracted core
     - CI run of 39493c1
   * - read_bus
     - at most 32
     - fF
     - 30.81
     - 31.3
     - 30.27
     - not run
     - extracted core
     - CI run of 39493c1
   * - group_pd_current
     - at most 2
     - uA
     - 4.295e-05
     - 0.0001465
     - 0.04233
     - not run
     - nine channel cores, extracted core
     - CI run of 39493c1
   * - group_seq_failures
     - at most 0
     -
     - 0
     -
     -
     - not run
     - RTL
     - CI run of 39493c1
   * - group_seq_unknowns
     - at most 0
     -
     - 0
     -
     -
     - not run
     - RTL
     - CI run of 39493c1
   * - group_violations
     - at most 0
     -
     - 0
     -
     -
     - not run
     - routed layout
     - CI run of 39493c1
   * - group_setup_slack
     - at least 0
     - ns
     - 0.134
     -
     -
     - not run
     - routed layout
     - CI run of 39493c1
   * - group_hold_slack
     - at least 0
     - ns
     - 0.2005
     -
     -
     - not run
     - routed layout
     - CI run of 39493c1
   * - gain_spread
     - at most 0.1
     - dB
     - 0.08509
     - 0.08515
     - 0.0791
     - not run
     - schematic LNA and bias, extracted core
     - CI run of 39493c1
   * - muted_one_shift
     - -0.3 to 0.3
     - dB
     - 0.8377
     - 0.854
     - 0.8171
     - not run
     - schematic LNA and bias, extracted core
     - CI run of 39493c1
   * - muted_four_shift
     - -0.3 to 0.3
     - dB
     - 3.979
     - 4.076
     - 3.867
     - not run
     - schematic LNA and bias, extracted core
     - CI run of 39493c1
   * - group_aligned_gain
     - 16.5 to 23.5
     - dB
     - 19.09
     - 20.55
     - 17.22
     - not run
     - nine channel cores, extracted core
     - make group-corners on c40663b
   * - group_sum_delay
     - at most 2
     - ns
     - 0.06435
     - 0.1259
     - 0.06177
     - not run
     - nine channel cores, extracted core
     - make group-corners on c40663b
   * - group_coherent_gain
     - 18.58 to 19.58
     - dB
     - 19.07
     - 18.98
     - 19.06
     - not run
     - nine channel cores, extracted core
     - make group-corners on c40663b
   * - group_misaligned_gain
     - at most 6.5
     - dB
     - 2.983
     - 3.519
     - 1.345
     - not run
     - nine channel cores, extracted core
     - make group-corners on c40663b
   * - group_active_power
     - at most 600
     - uW
     - 254.4
     - 235.3
     - 275.1
     - not run
     - nine channel cores, extracted core
     - make group-corners on c40663b
   * - group_muted_ratio
     - 13.48 to 14.48
     - dB
     - 13.98
     - 13.98
     - 13.97
     - not run
     - nine channel cores, extracted core
     - make group-corners on c40663b

Every row holds but the stretch row channel_noise, which gates nothing, and the group's two
muted-gain rows, which are open (section "Nine-channel group"). The model's estimate of the
channel's noise is 14.4, 11.8 and 18.6 uVrms at tt, ss_cold and ff_hot at codes 0 to 6,
where the held read keeps the hold capacitor on the bus, and 26.6, 20.9 and 34.9 uVrms at code 7,
where the bus holds the sample on its own and keeps its kT/C. The row takes the worse code. The
LNA alone reads 9.14, 8.04 and 10.86 uVrms on transistors (lna_noise), and the transducer's own
noise is about 15 uVrms in band (Low-Power Receive-Electronics for a Miniature 3D Ultrasound
Probe, section 2.3.3). The design notes give the three attempts at the row.

The rows in the table, in words:

- gain_6mhz is the gain from IN to the sampled bus for a 6 MHz burst at code 3.
- lna_noise is the LNA's noise over 4.5 to 7.5 MHz, both halves counted, referred to the IN pin,
  with the transducer's Rs noiseless.
- delay_step is the largest error of a code's delay against code 0 and 40 ns a step.
- pedestal is the largest deviation of a cell's pedestal from the mean of the eight, at 3 sigma
  of 30 mismatch samples.
- wake is the largest error of the output against its settled value from 5 us after PD falls.
- function and function_tt are the delay at code 3, 160 ns nominal.
- model_noise is the model's in-band LNA noise against the transistors', and gate_noise the
  model's in-band noise of the bias resistors and flicker (the plan's budget for all but the
  two halves' channel and load noise is 30 uV^2).
- supply_rejection is the gain from IN to the LNA's output over the gain from VDD to it, at
  6 MHz (the project's own row).
- held_spread is the delay core's own pedestal spread with nominal devices, and read_bus the
  core's share of the 45 fF read bus.
- read_latch_window and write_latch_window are the closings of the phase driver's select
  latches after the edge, which the sequencers' SDCs assume, duty_50_wrong_slots,
  duty_25_wrong_slots and duty_75_wrong_slots the slots of the phase testbench that write or read
  a wrong cell with the clock high for 20, 10 and 30 ns, and late_select_overlap and
  early_select_overlap the time two cells' reads overlap when a read select comes 0.5 ns after
  or before the edge (the project's own rows).
- muted_one_shift and muted_four_shift are the rise of one channel's gain onto the summing bus
  with one and four other channels muted (the group's own rows, missed).
- seq_* and group_seq_*, group_violations and group_*_slack are the sequencers' testbench
  failures and unknown outputs and their routed layouts' violations and worst slack.
- the other group_* rows and gain_spread are the nine-channel group's (section "Nine-channel
  group").

Output
------

The next stage integrates the output current, so what it receives is a charge per slot. The
channel testbench integrates IOUTP - IOUTN over each 40 ns slot and fits it to the signal at IN
at the channel's delay. In the CI run above, into the testbench's summing-node stand-in (30 kOhm
and 1 pF a side near 0.3 V), and in a scratch copy of it with 0.3 V sources as a virtual ground
(``signoff sim``, 2026-12-20, before the bias mirror took its present size):

=========  ================  ===========  ================  ==========================  ==========
corner     load              charge per   equivalent        share of the previous       V/I Gm
                             mV at IN     transconductance  slot's sample (leakage)
=========  ================  ===========  ================  ==========================  ==========
tt         30 kOhm, 1 pF     12.27 fC     307 uS            -0.4%                       35.6 uS
tt         virtual ground    12.57 fC     314 uS            2.7%                        37.5 uS
ss_cold    30 kOhm, 1 pF     14.24 fC     356 uS            1.1%                        36.3 uS
ss_cold    virtual ground    14.37 fC     359 uS            4.0%                        37.8 uS
ff_hot     30 kOhm, 1 pF     9.83 fC      246 uS            -1.3%                       34.6 uS
ff_hot     virtual ground    10.21 fC     255 uS            2.1%                        36.8 uS
=========  ================  ===========  ================  ==========================  ==========

The equivalent transconductance is the charge per slot over 40 ns. The leakage is the
converter's own: its current follows the previous sample for about 1 to 1.6 ns after the edge,
until the read switch has opened and EQ has shorted the bus. The testbench's 30 kOhm and 1 pF
still hold part of the previous slot's voltage and draw a current of the other sign through the
converter's output resistance, which hides about three points of it. An integrator that presents
3 kOhm or less at the summing node sees the virtual-ground figures to within 0.1 point (a scratch
run at ss_cold with the earlier read and equalize drive changed the leakage by 0.01 point between
3 kOhm and a virtual ground).

Supply rejection
----------------

The two LNA halves run from an internal supply, VDDL, filtered from VDD by about 1.7 kOhm and
165 pF, and the gate bias sits one matched resistor drop below the bias diode. In-band ripple on
VDD is rejected as below, referred to the IN pin (gain from IN to OUTP - OUTN over the gain from
VDD to it), from the lna_noise testbench in the CI run above. The last column is the VDD ripple
at 6 MHz that reads as 1 uVrms at IN. Over 4.5 to 7.5 MHz the rejection is at least 36.5 dB.

=======  =============  ================  =======================
corner   at 6 MHz, dB   in band, worst    VDD ripple read as
                        dB                1 uVrms at IN, uVrms
=======  =============  ================  =======================
tt       38.1           36.9              80
ss_cold  38.8           37.2              87
ff_hot   37.1           36.5              72
=======  =============  ================  =======================

Curves
------

The curves come from ``doc/plots.py``, which ``make datasheet-plots`` runs: it runs the
testbenches through ``signoff sim`` into build/datasheet/ and draws each PNG from those records.
The PNGs here were drawn with ``doc/plots.py --no-run`` from the run folders of the CI run above
(commit edf06ee), which hold the same testbenches. The layout plot comes from ``make plots``
(``layout/plot.py``).

.. figure:: gain_vs_frequency.png

   Channel gain from IN to the sampled delay-line output. The curves are the model's, from
   parameters of the model testbench at each corner, and the markers are the channel testbench
   at 6 MHz on transistors with the extracted core (19.53, 21.02 and 17.69 dB at tt, ss_cold and
   ff_hot). The model reads 0.2 to 0.35 dB high. It has no term for the write settling or for
   the droop of a held sample, and we expect those to make most of the difference, but that was
   not isolated in a run.

.. figure:: delay_vs_code.png

   Output delay against code at the three corners, from the codes testbench (extracted core),
   and its difference from 40 (code + 1) ns. The largest step error is 0.24 ns at ff_hot.

.. figure:: lna_noise_density.png

   LNA noise density referred to the IN pin, from ``.noise`` and ``.ac`` of the lna_noise
   testbench, with the 4.5 to 7.5 MHz band shaded: 9.16, 8.09 and 10.85 uVrms in band at tt,
   ss_cold and ff_hot (5.3, 4.7 and 6.3 nV/rtHz at 6 MHz).

.. figure:: wake.png

   Differential delay-line output after PD falls, zero input through the transducer, from the
   wake testbench. The bias line slews down from VDD during the wake window while the LNA's
   filtered supply charges, and the output is inside 1 mV of its settled value from 2.2 to
   3.2 us on. After 5 us it stays within 0.021 mV.

.. figure:: pedestal_histogram.png

   Pedestal of each cell against the mean of its eight, over the 30 mismatch samples of the
   pedestal testbench at ss_cold with the extracted core. The cells spread with a sigma of
   0.20 mV, and the row's figure (mean plus 3 sigma of each sample's largest) is 0.87 mV.

.. figure:: delay_core_layout.png

   The drawn delay core, 110.5 x 90.1 um: eight columns of four 125 fF MIM units (P N N P) in a
   ring of dummies, write switches above and read switches below, and the shielded pairs and
   clock channels.

Model records
-------------

The model (``model/kutbeam_model.py``) computes the channel's gain and errors from parameters
that its testbench measures at each corner: the LNA's gm, output resistance, load and gate
capacitances, bias resistors and slope factor, a flicker coefficient from a single-device
``.noise`` run, and one delay cell's hold capacitance, write offset and slope, read loss and read
kick, taken with the phase driver's own edges at two input levels. ``make model-records`` prints
the records that are too long for CI. The run of 2026-12-20 on commit ccf3cf9 (the kept design
of the channel-noise attempts) gave:

Channel gain over the band, in dB. The model has no hold-time term, so it is the same at every
code. The codes testbench on transistors carries the code dependence (delay steps within 0.24 ns,
old-sample echo 0.22 to 0.29%, in the CI run above).

=====  =====  =======  ======
MHz    tt     ss_cold  ff_hot
=====  =====  =======  ======
4.5    20.13  21.66    18.23
5.0    20.04  21.53    18.17
5.5    19.94  21.39    18.10
6.0    19.83  21.24    18.03
6.5    19.72  21.09    17.95
7.0    19.60  20.93    17.87
7.5    19.48  20.76    17.79
=====  =====  =======  ======

Output error of one cell, written and read, in mV at the bus, with the read loss taken out. The
first part is a signal on OUTP alone (the replica side carries none), the second a shift of both
sides' common level. The slope of the first is the gain error of the signal-dependent charge
injection (0.25% at ss_cold to 0.98% at tt), and the offset at zero is the cell's pedestal
with nominal devices.

===========  ======  =======  ======
OUTP signal  tt      ss_cold  ff_hot
===========  ======  =======  ======
-65 mV       -0.388  -0.007   -0.381
-32 mV       -0.108  0.067    -0.110
0            0.172   0.140    0.161
+32 mV       0.452   0.214    0.432
+65 mV       0.733   0.287    0.703
===========  ======  =======  ======

============  =====  =======  ======
common level  tt     ss_cold  ff_hot
============  =====  =======  ======
-100 mV       0.144  0.118    0.129
-50 mV        0.158  0.129    0.145
0             0.172  0.140    0.161
+50 mV        0.186  0.151    0.178
+100 mV       0.200  0.162    0.194
============  =====  =======  ======

The write edge leaves -3.7 to -5.7 mV of clock feedthrough (the overlap of the 3 um write switch
onto the hold capacitor, as in Low-Power Receive-Electronics for a Miniature 3D Ultrasound
Probe, section 5.4.2) and -0.5 to -6.8 mV of channel charge on each hold capacitor. Both halves
take the same amount, so the pseudo-differential output keeps only the difference, which is the
pedestal.

The channel noise figure is an estimate, because ngspice has no periodic noise analysis and its
devices are silent in transient. The model takes the LNA's output noise density from its
parameters, folds every image of it into the band as the write sampling does, and adds the
sampled kT/C of the write switch, the bus equaliser and, at code 7 only, the read switch as
white noise over the Nyquist band. It leaves out the V/I converter's noise. A seeded transient of
the whole channel at tt (``make noise-check``, design notes) read the folded LNA noise 0.27 dB
above the model, most of it from the model's 0.25 dB higher gain.

Power
-----

The power rows count the VDD supply alone: the LNA (2 x 50 uA), its bias diode (20 uA), the V/I
converter's tails (2 x 10 uA and its diode), and the phase driver. The channel draws 302 uW at
tt while active and 0.031 to 0.102 uA in power-down with CLK running (power testbench in the CI
run above). A channel of the group draws 235 to 275 uW, because the group has one V/I converter
for nine channels (section "Nine-channel group"). The 10 uA reference into IBIAS comes from the chip's own reference and keeps flowing
in power-down, 17 to 19 uW while active, and it is not in these figures. The sequencer sits on
the digital supply. After the stock flow it holds 379 sky130_fd_sc_hd cell instances (3,178 um2
of cells) on a 10,229 um2 die, with 0.54 ns of setup slack and 0.19 ns of hold slack at its slow
and fast corners (CI run of commit 7c01b02). The group's sequencer holds 18,010 um2 of cells in
a 40,006 um2 core, with 0.13 ns of setup slack and 0.20 ns of hold slack (CI run of commit
39493c1).

Nine-channel group
------------------

Nine channels form the micro-beamformer of a 3 x 3 sub-array. The group (circuits/kutbeam_group.spice)
holds nine channel cores, each the channel without its V/I converter, whose read buses are tied
into one summing bus. In each slot the nine selected cells are read at once and the bus settles
to the capacitance-weighted mean of their samples, so echoes that the codes align add
coherently. One V/I converter, biased from channel 1's IVI, reads the summing bus. The other
eight cores' IVI outputs stay open and draw nothing. One sequencer (rtl/group_sequencer.sv)
serves all nine channels: one slot counter and write pointer shared by every channel, and a read
pointer, fresh bits and a mute bit for each channel. Its codes arrive serially, so a 45 x 45
array can load its 225 groups through a few pins.

The summing bus is a paired route with a VSS line between its nets and outer shields, estimated
at 240 fF a side over 1,600 um through the nine cores, so each channel's share of its own sample
is about C/(9C + Cbus), 1/10.8 at tt. CLK runs along a spine past the nine phase drivers.

Pins
~~~~

==========  =========  ======================================================================
pin         direction  function
==========  =========  ======================================================================
VDD, VSS    supply     as for the channel
IN1..IN9    input      the nine transducer electrodes
IBIAS1..9   input      10 uA reference a channel, into each channel's bias mirror
CLK         input      25 MHz sample clock, shared by the nine phase drivers and the sequencer
RST_N       input      power-on reset, active low, asynchronous
PD          input      high puts the group to sleep; codes are kept
SDI         input      serial code data, taken on rising CLK while SHIFT is high
SHIFT       input      shift enable
LOAD        input      a rising CLK with LOAD high copies the shift register into the holding
                       register
SDO         output     serial code data to the next group, changes only while CLK is low
IOUTP/N     output     the group's output current into the summing node
==========  =========  ======================================================================

Inside the group the sequencer drives wr_sel[7:0] to all nine phase drivers, rd_sel[c][7:0] to
channel c's phase driver, run to the nine clock gates and wake_n to the nine wake switches.

Beamforming
~~~~~~~~~~~

The beamforming testbench resets the group with PD low, shifts the codes in while the delay
lines idle, and starts the slots with LOAD. Nine 6 MHz echoes with a Gaussian envelope of 50%
bandwidth (sigma 125 ns, about 2 mV peak at IN) reach the nine elements through their
transducer models. A focal point off the sub-array's axis delays element k by 0, 40, ..., 280 ns
for elements 1 to 8 and 160 ns for element 9, and the codes 7, 6, ..., 0 and 3 align them 320 ns
after element 1's echo. Element 8's echo alone comes first, and the aligned set 19 slots after
it. The misaligned testbench sends the same nine echoes with every code at 0, right after reset.
Both run behind ``make group-corners`` at all three corners, because one of them costs more CPU
time than CI's budget holds.

======================================  =================  ======  =======  ======
figure                                  limit              tt      ss_cold  ff_hot
======================================  =================  ======  =======  ======
aligned gain, element 1's IN to bus     16.5 to 23.5 dB    19.09   20.55    17.22
summed delay from channel 1's LNA, ns   320 +- 2           319.94  320.13   319.94
coherent gain, aligned over one share   18.58 to 19.58 dB  19.07   18.98    19.06
one channel alone, IN8 to bus, dB                          0.01    1.57     -1.84
misaligned gain, every code 0           at most 6.5 dB     2.98    3.52     1.35
aligned over one share, four muted      13.48 to 14.48 dB  13.98   13.98    13.97
one channel alone, four muted, dB                          4.02    5.57     2.05
active power a channel, uW              at most 600        254.4   235.3    275.1
======================================  =================  ======  =======  ======

Every figure comes from ``make group-corners`` on commit c40663b on 2026-12-21
(doc/group_corners.rst). The muted case mutes channels 1, 3, 7 and 9 and keeps the lone echo on
element 8. Its lone channel reads 3.9 to 4.0 dB more than with all nine read, because the
summing bus then averages over five cells (Codes, below).

The coherent gain compares the aligned output with element 8's lone output sample by sample,
each about its own mean, so it needs no reference and ignores the bus's offset. An ideal group
of nine equal channels reads 19.08 dB, and the misaligned set an ideal 17.7 dB under its
aligned gain. The aligned gain and the share are fitted against each element's IN with an
offset of their own, and the summed delay against channel 1's LNA output. The active power is
the group's VDD power over the running part of the record, divided by nine, so a channel's
figure carries a ninth of the one V/I converter.

Gain spread and power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~

The spread testbench gives one channel's gain at 6 MHz from IN to its share on the summing bus
(the LNA's from an ``.ac`` and cell 0's from a short transient of the drawn core with the other
eight channels' cells and the route as its bus load), over 30 mismatch samples a corner. The
group's power-down testbench starts asleep, with CLK running.

======================================  =================  =======  =======  ======
figure                                  limit              tt       ss_cold  ff_hot
======================================  =================  =======  =======  ======
gain spread, sigma of 30 samples, dB    at most 0.1        0.085    0.085    0.079
power-down current a channel, uA        at most 2          0.00004  0.00015  0.042
======================================  =================  =======  =======  ======

Both come from the CI run of commit 39493c1 on 2026-12-21. The spread first read 0.18 to
0.21 dB. Nearly all of it was the bias mirror's spread of the LNA's 20 uA, and the mirror's
devices now take 16 times the area (design notes, "Channel-to-channel gain spread").

Noise of the group
~~~~~~~~~~~~~~~~~~

The model estimates the group's noise for an echo that the codes align on all nine channels,
referred to one element's IN over 4.5 to 7.5 MHz, from the same corner parameters as the
channel's. Each channel's folded LNA noise and write kT/C reach the summing bus through its
share and add in power, so against the aligned signal they are a ninth of the channel's. The
summing bus is one term for the group. When the reads open (code 7) it keeps
kT(1/Cbus - 1/(9C + Cbus)) a side, and with the held read (codes 0 to 6) only the equalised
bus's share is left.

=====================================  ======  =======  ======
uVrms at IN, 4.5 to 7.5 MHz            tt      ss_cold  ff_hot
=====================================  ======  =======  ======
nine LNAs, folded                      4.60    3.80     5.85
nine write switches                    1.09    0.79     1.62
summing bus, codes 0 to 6              1.12    0.79     1.68
summing bus, code 7                    6.20    4.85     8.41
group, codes 0 to 6                    4.86    3.96     6.29
group, code 7                          7.79    6.21     10.37
channel, code 7, for comparison        26.60   20.93    34.92
summing bus a side, fF                 518.4   522.4    514.2
bus keeps a side at code 7, uV         81.6    76.8     88.6
=====================================  ======  =======  ======

The figures come from the model testbench in the CI run of commit 39493c1 on 2026-12-21. The
summing bus is nine cores' read buses (the channel's measured bus less its 10 fF route and its
converter's input), one converter's input and the 240 fF route a side.

Codes
~~~~~

Each channel takes four bits, a mute bit and its 3-bit code. The 36 bits enter channel 9 first,
mute bit first, so the last bit shifted in is channel 1's code bit 0:

==============  ======================================
shift register  contents
==============  ======================================
bits 35..32     channel 9: mute, code[2:0]
bits 31..28     channel 8: mute, code[2:0]
...             ...
bits 3..0       channel 1: mute, code[2:0]
==============  ======================================

A muted channel reads no cell, for a dead element or to shade the sub-array's edge. Its
cells then stay off the summing bus, which averages over fewer cells, so every other channel's
gain rises while the mute lasts: by 0.82 to 0.85 dB with one channel muted and by 3.87 to
4.08 dB with four, over the three corners (``muted`` testbench, ``signoff sim`` on 2026-12-21).
The silent slots after a code increase raise the others' gain in the same way for those slots.
Both are open faults of the group (signoff/pending), so a sub-array shaded by mutes needs its
weights corrected by that much.

The code register takes the holding register at the edge that starts slot 7, and the new codes apply
from the next slot 0, so every channel changes at the same frame boundary. Shifting for the next
line can start on the edge after LOAD while this line is still received. A load on the very edge
that starts slot 7 waits for the following frame.

One load, with LOAD on the edge that starts slot 2 of frame f (edge numbers count rising CLK
edges from the first shift):

=============  =====  ====  ==========  ==================  ===============  =================
edge           SHIFT  LOAD  SDI         shift register      holding          codes in use
=============  =====  ====  ==========  ==================  ===============  =================
1 to 36        1      0     bit 35..0   takes one bit       previous line    previous line
37 (slot 2)    0      1     any         full                takes the chain  previous line
38 on          any    0     next line   may shift again     new line         previous line
slot 7 of f    any    0                                     new line         takes holding
slot 0 of f+1  any    0                                     new line         new line
=============  =====  ====  ==========  ==================  ===============  =================

After a code change a channel reads a cell only if it was written since it was last read. A
code increase from k to k' therefore leaves that channel silent for k' - k slots instead of
repeating old samples, and a decrease skips the samples in between. At code 7 the cell read in
a slot is written in the same slot, and the write marks it fresh again.

SDO leaves the last bit of the shift register through a latch that is transparent while CLK is
low, so it changes half a period after the shift (RST_N clears it at once). A next group whose clock lags or leads by up
to 0.5 ns still takes the right bit. Groups are chained SDO to SDI. A 45 x 45 array in 15 chains
of 15 groups shifts 540 bits a chain, 21.6 us at 25 MHz.

Reset and power-down
~~~~~~~~~~~~~~~~~~~~

====================================  ==============================  ================================
state                                 RST_N low                       PD high
====================================  ==============================  ================================
shift register, SDO latch             cleared                         kept, and shifts
holding and code registers            cleared                         kept, LOAD works
start flag (a load seen)              cleared                         kept
slots, selects, fresh bits, run       cleared                         cleared
wake timer                            cleared, wake_n high            cleared, wake_n low
====================================  ==============================  ================================

After RST_N the delay lines idle, with run and every select low, while the codes shift in. The
first LOAD starts them: run rises two edges after the load edge, and slot 0 starts on the edge
after that. A reset by RST_N alone, with PD low, leaves wake_n high, because the bias has not
slept. After PD falls, wake_n rises 100 cycles after the second rising edge and the slots start
two edges after that, as in the channel. A load made during PD takes effect at that release. RST_N must be
released before PD at power-up; if PD falls while RST_N is still low, the reset wins and no
wake window follows.

Sequencer timing
~~~~~~~~~~~~~~~~

The group's sequencer goes through the stock OpenROAD flow on sky130hd and is timed at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate, on CLK at
25 MHz. Its SDC takes the phase driver's latch windows (Timing, above) with 0.5 ns of skew
between the sequencer and any of the nine phase drivers and 0.2 ns for the latches' setup, and
the tile's route of up to 600 um at 0.2 fF/um plus the pins as loads.

==============  =========================================================  ==========
port            constraint                                                 load, fF
==============  =========================================================  ==========
rd_sel[c][7:0]  leaves on the falling edge; settles 6.5 ns after the edge  128
                ahead of its slot at the earliest and 2.0 ns after its
                slot's edge at the latest
wr_sel[7:0]     as rd_sel                                                  192
run, wake_n     settle within 3 ns of the rising edge                      146, 142
SDO             into a next group whose CLK lags by up to 0.5 ns, with     122
                1.5 ns more for that group's own clock tree
SHIFT, LOAD,    from the array controller, up to half a period after the
SDI             rising edge; SDI in a chain from the previous group's
                lock-up latch, 0.5 ns early to 3.5 ns after its falling
                edge
PD, RST_N       asynchronous; reach every flop within 10 ns
==============  =========================================================  ==========

In the CI run of commit 39493c1 the routed group sequencer had no router marker, antenna
violation or unrouted net, 0.13 ns of setup slack and 0.20 ns of hold slack, with 18,010 um2 of
cells in a 40,006 um2 core. Its read and write selects arrived 3.08 and 3.00 ns after the falling
edge at the slow corner, and SDO's hop kept 16.2 ns of setup and 18.3 ns of hold slack.
