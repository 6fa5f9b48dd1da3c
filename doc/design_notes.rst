Design notes
============

Each entry is a failure met while building the channel, with its cause and the fix that is now
in the design, or a run outside CI that a decision rests on. Figures name the testbench and
corner that showed them. The runs of the entries up to the pedestal accuracy were made on
2026-12-19, the later ones on 2026-12-20, and a scratch testbench is one that was not kept in
the project.

PMOS-only wake switch never closed
----------------------------------

The first wake switch was a PMOS across each gate bias resistor, as planned. The kit's 1.8 V PMOS
has a threshold near 1.0 V, and BIAS sits 0.8 to 1.1 V below VDD, so with its gate at 0 V the
switch saw almost no gate drive. In a scratch front-end transient at ss_cold IN was still 0.25 V away from
BIAS when WAKE_N rose. Each switch is now a minimum-size transmission gate (PMOS and low-threshold
NMOS) with a local inverter for the NMOS gate, which is why wake_switch has a VSS pin.

Wake settling with a 10 uA bias diode
-------------------------------------

With the diode at 10 uA the gates in the same scratch transient at ss_cold came within 5 uV of BIAS only 0.16 us before WAKE_N
rose. The diode now runs at 20 uA (the bias mirror gives 2:1 and the LNA mirrors 2.5:1, so each
half still carries 50 uA), which settles the gates about 2.6 us after release for 18 uW more.

gm of 0.8 mS at ff_hot is out of reach at 50 uA
-----------------------------------------------

The kit's PMOS reaches a gm/Id of only about 15 at ff_hot, however wide it is made. At W = 600 um
each half gives 0.77 mS there (operating point of the lna_noise testbench). The noise row still holds, because the load noise term is smaller
than budgeted, so the width was kept and the current was not raised.

Slow power-down with a floating bias line
-----------------------------------------

With the LNA bias line left floating in power-down, the diode and both LNA halves turned off only
through weak inversion. In the power bench at tt the supply still drew 19 uA 0.6 us after PD and
5.7 uA after 1.8 us, against 2 uA. A PMOS in the bias mirror now pulls the bias line to VDD while
PD is high, so both halves are off at once, and the wake transient starts from VDD.

Co-simulation time reversal
---------------------------

With a 1 ns transport delay on the sequencer's outputs inside the Verilog wrapper, Icarus ran up
to 1 ns ahead of ngspice. Each time ngspice then rejected a time step, the shim reported a time
reversal (68 of them in a 7 us channel run), which voids the run. The wrapper now passes its
outputs on in the same time step, and the output bridges' 2 ns edges place the select changes
about 1 ns after the clock edge.

Sequencer model path
--------------------

signoff replaces $ROOT in the d_cosim model only in files that a deck includes, not in listed
cells, so the sequencer stays out of the cell list and is included from the channel top.

Old-sample echo in the codes bench
----------------------------------

The first measurement of the echo projected the bus onto the line input 320 ns after the main
output alone, and read 18.9% at tt because the transducer's ringing tail of the main output fell
in the same window. The echo is now fitted together with the main output, and reads 0.02% there.

Write residue with the LNA's real output level
----------------------------------------------

The LNA output sits near 0.80 V at ss_cold, not 0.72 V. A 1 um low-threshold write switch then
left 3.3% of the old sample in a scratch delay-line testbench with an ideal 12.9 kOhm source, and
3 um brought it to 0.42%. The write switches are now 3 um wide.

Select latch and edge pulse under mismatch
------------------------------------------

Two mismatch samples of the pedestal testbench broke the first phase driver. At ss_cold
(sample 29) the keeper of a select latch was too strong to be overwritten, and at tt
(sample 22) the rising-edge pulse was too short to set the slot latch. The keeper now has an NMOS
of L = 3 um with a wider pass gate, and the edge pulse lasts about 2.5 ns.

Phase driver leakage
--------------------

The first phase driver drew 0.9 uA at ff_hot with RUN low, almost all of it from minimum-length
PMOS. Its PMOS now have L = 0.25 um (0.18 um on the edge path), which brought it to about 11 nA
in a scratch transient.

Pedestal accuracy and the time step
-----------------------------------

At ngspice's default reltol each cell's pedestal moved by up to 0.8 mV with the time step, and
the spread read 0.63 mV at a 0.2 ns step against 0.21 mV at 0.025 ns in a scratch run at tt. The
pedestal testbench sets reltol = 1e-4, which gave the fine-step result at about 1.7 times the
run time.

W1 long wake run
----------------

The wake row takes its settled value as the mean of the last 16 bus samples of a 6.8 us record,
1.6 us after the 5 us mark, while the gate network (Rb times the input capacitance) settles with
a time constant of about 6 us. ``make wake-long`` runs the same testbench to 31 us at each locked
corner, 30.8 us after release, and compares the row's settled value with the mean of the last 16
samples of the long record. The run of 2026-12-20 gave:

=======  ======================  ======================  ==========================  =====================
corner   differential shift      differential error      single-ended shift (P, N)   single-ended error
=======  ======================  ======================  ==========================  =====================
tt       0.00006 mV              0.0002 mV               -0.064, -0.064 mV           0.62 mV
ss_cold  0.0103 mV               0.0136 mV               0.080, 0.070 mV             0.23 mV
ff_hot   -0.0027 mV              0.0041 mV               0.002, 0.005 mV             1.81 mV
=======  ======================  ======================  ==========================  =====================

The shift is the row's settled value less the value at 30.8 us. The error is the largest
deviation of the sampled output from the value at 30.8 us, from 5 us after release to the end of
the long record. The differential shift stays within 0.0103 mV, well inside the 0.1 mV (a tenth
of the limit) that the settled value was allowed, so the row keeps its 6.8 us record and its way
of taking the settled value. The single-ended bus scatters by up to 1.8 mV at ff_hot over the 26 us after the
5 us mark, yet drifts by at most 0.014 mV over the last microsecond (``busp_drift_mv``), and
both sides move together, so the scatter is common mode. We read this as numerical error on the held nodes at the default
reltol, as the review suspected. It does not reach the differential output that the row judges.

Pedestal testbench warm-up
--------------------------

The pedestal testbench starts from the active operating point and reads every cell twice, and
the row takes the second read. The first reads differ from the second by 0.3 to 0.5 mV (standard
deviation over the 30 samples of each cell at ss_cold, signoff run of 2026-12-20), so the first
round is not settled. A scratch testbench with four rounds, run on 2026-12-20 for three mismatch
samples at tt, moved each cell by up to 0.16 mV between the third and fourth rounds, and gave
spreads of 0.34, 0.29 and 0.37 mV in the second round against 0.26, 0.16 and 0.19 mV in the
fourth. The second round reads high by about 0.1 to 0.2 mV in those samples, against a limit of
4 mV and a worst figure of 1.12 mV, so the testbench keeps its two rounds and its run time.

Active power taken before the bias had settled
----------------------------------------------

The power testbench took its active power over the microsecond before PD rose again, from 2 to
3 us, which lies inside the wake window while the LNA bias still slews down from VDD. In the
signoff run of 2026-12-20 the supply power rose across that window from 287 to 296 uW at tt and
from 244 to 269 uW at ss_cold, and the row read 291.5 uW at tt. PD now rises at 5.3 us, and the
window is the microsecond after wake_n rises at 4.26 us, where the power repeats each frame to
within 2 uW. The row reads 295.3 uW at tt (270.9 and 320.8 uW at ss_cold and ff_hot) in a
``signoff sim`` run of the power testbench of the same day. The power-down current is still taken
from 2 us after PD, now over 0.5 us instead of 1 us, which reads 0.090 uA at ss_cold against
0.052 uA before because the leakage still decays there.

Single-ended bus sampled on the clock edge
------------------------------------------

The wake figures sampled the differential bus 0.2 ns before each rising edge but the single-ended
sides on the edge itself. The drift test on the recorded wake case caught it, because the last
single-ended sample there fell on an edge after the last read and pulled the fitted drift. Both
are now sampled at the same instant. The figures of each side (``busp_error_mv``, ``busp_v``)
are printed only and judge no row.

CPU budget
----------

Every ngspice run is single-threaded, and signoff runs as many at once as there are cores. The
table gives the CPU time of each testbench at each corner in the CI run of 2026-12-20 on commit
78d3925, with the model, the sequencer's testbench and its flow (``.ci/run`` in a clean clone,
8 cores, 1000 s of wall time), as ``sweeps/cpu.py`` read it from the run's folders.
``.ci/run`` measured 101.2 CPU-minutes for both signoff runs with GNU time (98.3 for kutbeam,
2.9 for delay_core), and the table adds up to 101.1. An earlier clean-clone run of the same
figures on commit 3a15970 took 119.4 CPU-minutes while other simulations shared the machine.

=================================  ======  =======  ======  ======================
testbench                          tt      ss_cold  ff_hot  CPU-minutes, 3 corners
=================================  ======  =======  ======  ======================
channel                            3.40    3.39     3.36    10.2
codes                              5.70    5.48     5.41    16.6
hd2                                4.14    3.97     4.39    12.5
lna_noise                          0.02    0.02     0.01    0.05
model                              0.20    0.20     0.21    0.61
pedestal, 30 samples               13.00   12.19    12.69   37.9
power                              2.66    2.62     2.86    8.1
wake                               3.32    3.15     3.49    10.0
seq_bench (once)                   0.01                     0.01
seq_flow (once)                    1.87                     1.9
fault lna_load_length              0.02    0.01     0.02    0.05
fault wake_switch_polarity         0.24    0.17     0.23    0.64
fault read_pointer (once)          0.01                     0.01
delay_core: held                   0.40    0.41     0.41    1.2
delay_core: core_caps              0.01    0.01     0.01    0.03
delay_core: fault missing shield   0.45    0.42     0.50    1.4
total                                                       101.1
=================================  ======  =======  ======  ======================

The new parts cost 3.1 CPU-minutes: the model 0.6, the flow 1.9, the sequencer's testbench
under 0.1, and the two new faults 0.7.

The two clean-clone runs before the model, on the same circuits, took 89.8 and 101.3
CPU-minutes, and the run above took 101.2, so a whole run needs about 95 to 105 CPU-minutes on a
quiet machine. The ceiling for a whole signoff run is 120 CPU-minutes on this kind of machine,
which is 15 to 20 minutes of wall time on 8 cores and about an hour on 2. The pedestal mismatch
run is 37% of the budget. Every fault aims at a short testbench: lna_noise, a second a corner,
the model's testbench, 10 s a corner, the sequencer's testbench once, and the core's held
testbench, half a minute a corner.

The held read, the band limit, the filtered LNA supply and the stronger equalize drive raised the
whole CI run to 1327 s and 137.8 CPU-minutes (134.5 for kutbeam, 3.3 for delay_core), on commit
edf06ee on 2026-12-20, against a ceiling of 160 CPU-minutes. ``sweeps/cpu.py`` read, in
CPU-minutes:

=================================  ======  =======  ======  ======================
testbench                          tt      ss_cold  ff_hot  CPU-minutes, 3 corners
=================================  ======  =======  ======  ======================
channel                            4.23    4.35     4.35    12.9
codes                              8.35    7.93     8.10    24.4
hd2                                5.38    4.45     5.01    14.8
lna_noise                          0.01    0.01     0.01    0.03
model                              0.35    0.38     0.39    1.1
pedestal, 30 samples               18.69   16.63    18.66   54.0
power                              3.90    3.52     3.72    11.1
wake                               4.65    4.39     4.47    13.5
seq_bench (once)                   0.01                     0.01
seq_flow (once)                    2.09                     2.1
fault lna_load_length              0.01    0.02     0.02    0.05
fault wake_switch_polarity         0.30    0.29     0.39    1.0
fault read_pointer (once)          0.01                     0.01
delay_core: held                   0.53    0.49     0.56    1.6
delay_core: core_caps              0.01    0.01     0.01    0.03
delay_core: fault missing shield   0.46    0.49     0.51    1.5
total                                                       138.1
=================================  ======  =======  ======  ======================

Every whole-channel testbench ran 25 to 47% longer than on commit 78d3925. To find out why, the
channel testbench was run at tt alone, two at a time on an otherwise idle machine (``signoff
sim``, 2026-12-20): 221 CPU-s on commit d9a078c (before this work), 268 CPU-s with the held read
alone (commit 4371e08), 206 CPU-s with the filtered LNA supply alone, and 283 CPU-s on commit
af2ca96 with all of it. The held read therefore costs about a fifth more time in every
whole-channel transient. We have not found which part of it slows the time step. The codes
testbench's 0.2 ns step cap adds about 1.5 CPU-minutes a corner on top. A 2-core machine needs
about 75 minutes for the whole run, inside CI's 120.

Two testbenches changed length. The channel burst now starts at 4.4 us, just after wake_n rises,
instead of 5.3 us, which shortens the run from 7.1 to 6.2 us. With seven runs at once its CPU
time at tt went from 250 to 218 s, and the gain moved by 0.03 dB (``signoff sim`` runs of both
versions, 2026-12-20). The power testbench grew from 6.0 to 7.8 us, because its active power
must be taken after the wake window (entry above), at about 0.7 CPU-minutes a corner more. The
hd2 testbench grew from 8.7 to 8.75 us with its tones after wake. The pedestal testbench is most
of the budget, and its second round of reads can't be dropped (pedestal testbench warm-up,
above).

The group's sequencer added a configuration of its own, and the phase driver its read select
latch. The CI run of 2026-12-20 on commit 7c01b02 took 1226 s and 127.6 CPU-minutes (118.3 for
kutbeam, 3.2 for delay_core, 6.2 for kutbeam_group). ``make signoff`` now runs kutbeam on seven
cores and the other two configurations one after another on the eighth, beside it. A first run
that started all three at once on all cores (commit 8722570, 1763 s and 187.6 CPU-minutes)
showed how far shared cores inflate the CPU figure: the delay core's own run took 5.7
CPU-minutes there against 3.2 here. ``sweeps/cpu.py`` read, in CPU-minutes:

=================================  ======  =======  ======  ======================
testbench                          tt      ss_cold  ff_hot  CPU-minutes, 3 corners
=================================  ======  =======  ======  ======================
channel                            3.64    3.52     3.64    10.8
codes                              6.84    6.65     7.01    20.5
hd2                                5.17    4.68     5.00    14.9
lna_noise                          0.01    0.01     0.02    0.04
model                              0.31    0.27     0.32    0.9
pedestal, 30 samples               16.01   17.12    14.53   47.7
phase                              0.28    0.26     0.25    0.8
power                              3.20    3.04     3.30    9.5
wake                               3.79    3.69     3.94    11.4
seq_bench (once)                   0.02                     0.02
seq_flow (once)                    1.94                     1.9
faults of kutbeam                                           1.2
=================================  ======  =======  ======  ======================

The delay core's and the group's runs are given whole, as GNU time measured them, because
their runs went one at a time on one core beside kutbeam: 3.2 and 6.2 CPU-minutes, of which
the group's flow is most.

These figures are lower than the run on edf06ee although every whole-channel transient is
dearer, so the machine was faster then. The CI run on commit 9b4200f an hour later, with the
same circuits and figures, took 1518 s and 157.8 CPU-minutes (146.3 for kutbeam, 4.8 for
delay_core, 6.7 for kutbeam_group), and every testbench in it ran 20 to 50% longer. The run on
commit 0bfe63e after it took 1575 s and 162.8 CPU-minutes (151.2, 4.0 and 7.6), over the
ceiling, and the one on commit 1a1f008 1381 s and 146.7 CPU-minutes (134.9, 3.7 and 8.0). Side by side on an idle machine the channel
testbench at tt took 219 CPU-s on commit 0062121, 301 CPU-s with the static read select latch and
260 CPU-s with the dynamic one (read select latch, above), and the pedestal testbench 0.53 and
0.60 CPU-minutes without and with the static latch. On a day as slow as that of edf06ee the
whole run misses the 160 CPU-minute ceiling, as the run on 0bfe63e did, so the latch's cost
must be paid for before CI takes more. A dynamic write select latch, transparent while RUN is
low like the read select's, would drop 16 more devices; it has not been tried.

First circuit fault
-------------------

The planted fault must be a slip that a row catches, on a short testbench. Four slips in the LNA
and the wake switch were run through the lna_noise testbench at the three locked corners
(``signoff sim`` in scratch copies, 2026-12-20):

=====================================================  ================================  ============
slip                                                   lna_noise, tt / ss_cold / ff_hot  caught
=====================================================  ================================  ============
signal half's load at l=4.3 instead of 43              49.0 / 42.2 / 59.0 uVrms          every corner
both loads at l=4.3                                    12.2 / 10.4 / 15.0 uVrms          ff_hot
replica gate capacitor at m=1 instead of 4             8.9 / 7.8 / 10.6 uVrms            no
wake switch gates on the wrong phase (closed when on)  11.4 / 10.0 / 13.7 uVrms          no
=====================================================  ================================  ============

The first is planted (``tests/faults/lna_load_length.patch``). With one load short the signal
half's gain falls tenfold while the replica's noise keeps its full gain, so the input-referred
noise rises about fivefold. Note that the last slip, a wake switch left closed in operation, passes
the noise row with 0.3 uVrms to spare at ff_hot and moves the LNA gain by 0.1 dB, so no row of
the channel catches it today. The sequencer's tests check the polarity of wake_n, not the
switch's wiring.

Hold capacitor unit
-------------------

Each 250 fF capacitor is drawn as two units of cap_mim_m3_1. A unit of 7.74 um square gave
124.5 fF at tt in an ``.ac`` run of one unit in plain ngspice (2026-12-20), because the perimeter
term adds about 6 fF to the area term. The units are 7.76 um square, 125.1 fF each, in the
schematic and in the layout.

Tap strip contacts on one li area
---------------------------------

The first DRC of the drawn core failed along both substrate tap strips: Magic found 427 li
spacing errors (li.3), 236 core li spacing errors (li.c2), 32 contact spacing errors (licon.2)
and 102 diffusion spacing errors (diff/tap.3), and the KLayout deck agreed. The script painted
the tap contact and the metal1 contact over the same area. Magic keeps one contact type at each
place on the li plane, so the second paint cut the first into slivers. Each strip is now one li
strip with the tap contacts in its lower band and the metal1 contacts in its upper band.

Guard rings from the transistor generator
-----------------------------------------

The second DRC still failed with 17 contact spacing errors (licon.2) in Magic's rules and 74 in
the KLayout deck, all next to the read tap strip. The kit's transistor generator draws a guard
ring unless it is told not to, and the read switches' rings came within 0.1 um of the strip. The
script now asks for no ring (``guard 0``), and the tap strip beside each switch row ties the
switches' bodies to VSS. DRC and LVS passed from then on.

P and N sides of the read bus unequal
-------------------------------------

The first clean extraction put a mean pedestal of -0.81 mV on all eight cells at tt, against
-0.003 mV on the schematic (held testbench, ``signoff sim`` of 2026-12-20). The capacitance
testbench found BUSN with 1.7 fF more to ground than BUSP (21.65 against 19.97 fF), and INN
1.5 fF more than INP. Each N riser crossed the P line on its way to its own line, while the P
riser stopped at the P line. A bus side with more capacitance takes a smaller share of the
cell's charge, so the difference between the written level and the equalised bus appears as a
differential offset, the same in every cell. Every riser now runs past the far line of its pair,
so both sides carry the same wiring. The bus then read 35.63 and 35.65 fF, the mean pedestal
-0.08 mV and the spread of the cells 0.18 mV (0.16 mV before). The mutual capacitance of the pair
rose from 1.43 to 2.21 fF, which the 45 fF budget holds.

Read bus over its budget
------------------------

With the pairs on the clock channel's 0.7 um pitch and 0.4 um wide signal lines, the core's read
bus read 35.6 fF a side at tt (capacitance testbench, 2026-12-20). The V/I converter's input adds
3.0 fF (a scratch ``.ac`` run of the converter at tt) and the channel top's route estimate
10 fF, so the whole bus came to about 49 fF against the plan's 45. Most of the excess was the
coupling of each signal line to its two shields 0.4 um away, which counts as ground. The pairs
now sit on a 1.4 um pitch with 0.3 um lines, and the core's part fell to 30.8 fF at tt and
31.3 fF at ss_cold, so the whole bus is about 44 fF. The row ``read_bus`` holds the core to
its 32 fF share.

Layout fault
------------

The core's own row judges the held pedestal of each cell against the mean of the eight, with
nominal devices, on the extracted core. With the VSS line between BUSN and the clock channel left
off (``tests/faults/missing_bus_shield.patch``), RD7 runs beside BUSN for about 90 um. In a
scratch copy at tt, cell 7 then read 98.6 mV and the others 1.8 to 2.6 mV, a spread of 84 mV
against the row's 0.5 mV (held testbench, 2026-12-20). BUSN also lost 6.4 fF to ground with its
shield, which shifts the other cells. LVS does not see the slip, because the shield only joins
VSS.

The channel on the extracted core
---------------------------------

Three figures moved when the channel rows ran on the extracted core instead of the core's
schematic (``make signoff`` and ``signoff sim --schematic`` of every testbench, 2026-12-20). Each
row still holds.

The pedestal spread fell. Over the 30 mismatch samples the mean spread went from 0.32 to 0.20 mV
at tt and from 0.61 to 0.35 mV at ss_cold, and the row's figure from 1.14 to 0.72 mV. With nominal
devices the two read about the same (0.23 and 0.21 mV at tt, 0.38 and 0.33 mV at ss_cold), so the
part that mismatch adds has shrunk. The read bus now carries about 44 fF a side instead of about
21 (switches, V/I input and route estimate, by arithmetic), so the charge that each read switch
leaves on it moves it by less. We expect that to be the main reason, but it was not isolated in a
run of its own.

The wake error rose from 0.0033 to 0.068 mV at ss_cold. The samples after the 5 us mark, grouped
by cell, show a steady pattern: one cell reads 0.066 mV below the settled mean and the others
within 0.03 mV of it, with every group drifting by the same 0.003 mV. The drawn cells therefore
differ by about 0.1 mV in their settled pedestal, which the schematic's identical cells could
not show. The held_spread row of the core takes a larger figure (0.10 to 0.33 mV), because its
testbench reads the cells while the channel still warms up from its operating point.

The old-sample echo of the codes testbench rose from 0.03 to 0.04% to 0.23 to 0.26%. The hold
nodes carry about 30 fF of wiring each (straps over the VSS sheet, and 3.5 fF between the two
halves of a cell) and the write pair about 25 fF, so the write phase settles more slowly.
The plan allows 1% of residue at ss_cold. delay_step rose from 0.23 to 0.34 ns at its worst
corner, and the gain at ff_hot fell from 18.78 to 18.05 dB.

Model of errors and noise
-------------------------

The model (``model/kutbeam_model.py``) takes every parameter from block testbenches that
``benches/model_bench.py`` runs at the same corner, and it compares its in-band LNA noise with a
transistor ``.noise`` run of the same LNA, load and bias, referred to the IN pin as the
``lna_noise`` row does. Four things had to be put right before the two agreed, all found with
``signoff sim`` runs of the model testbench at tt on 2026-12-20.

- The first deck wired the delay core to nets of its own instead of OUTP and OUTN, so the LNA ran
  without its write-side load. The transistor figure then read 9.02 uVrms against 9.04 in the
  ``lna_noise`` testbench, and the LNA's load capacitance came out at 254 fF instead of about
  600 fF. The deck now names the LNA's outputs.
- The load resistance for the gain was first taken as V/I of the load resistor. The small-signal
  output resistance now comes from a current stepped both ways about the operating point, and the
  bias resistors from the same kind of step into each gate. A one-sided step of 5 mV at the gate
  read gm 4% low, because the PMOS's gm changes by that much over the step.
- The load capacitance is measured with the gate held by a bench capacitor of 1 F, so that it
  carries no Miller part.
- With the gate on the transducer instead of an ideal source, the gate-drain overlap feeds the
  drain's noise back to the gate. This lowers the drain noise referred to the IN pin by about
  0.4 dB, and the model first missed it (0.75 dB above the transistors). It now solves the drain
  and gate nodes together for each noise current.

The model still reads 0.30 to 0.40 dB above the transistors at the three locked corners and at
the seven crossed corners (``make crossed`` for the model testbench, 2026-12-20). The channel
noise of the kit's PMOS, from a scratch single-device ``.noise`` run at the LNA's bias and 6
MHz, is 4kT (2/3) gm at tt, while the charge-sheet factor that the model takes from the
inversion level (gm/Id of 17, slope factor 1.28 from gmbs/gm, so q_s = 0.78 and n gamma = 0.73,
printed by the model testbench) is 10% higher. We keep the physical formula rather than fit it
to the kit, so that the comparison can still fail.

Channel noise: three attempts
-----------------------------

Before these attempts the model put the channel's noise at 21.4 uVrms at ss_cold, 26.9 at tt and
34.6 at ff_hot against the stretch row's 20 (``signoff sim`` of the model testbench,
2026-12-20). Two terms made it up, in about equal parts:

- The LNA's output noise runs past its output pole near 17 to 19 MHz (14 to 16 kOhm on about 600
  fF), and the write sampling folds all of it into the 12.5 MHz Nyquist band, which raises the
  in-band LNA noise from 9.0 to 15.5 uVrms at tt (the model's ``channel_noise_lna_uvrms``).
- The destructive read leaves kT/C noise of the bus itself. When the read switch opens, the bus
  (36 fF a side) keeps kT C/(Cbus (C + Cbus)), close to kT/Cbus, which is 0.34 mVrms a side at
  tt and 22 uVrms referred to IN in band (``channel_noise_switches_uvrms``).

Relative to the signal the bus term is kT (1/Cbus + 1/C) a side, so a band limit alone cannot
meet the row, and a heavier bus costs read loss that the LNA can only win back with a larger
load, which the headroom of the write switches limits. We made three attempts, each one change
aimed at one term, and ran every binding row at the three locked corners for each
(``signoff sim signoff/kutbeam.toml channel codes lna_noise pedestal wake power model --corner
tt,ss_cold,ff_hot``, 30 pedestal samples, 2026-12-20, on the commit named in each).

Attempt 1, held read (commit 4371e08). The read switch of a cell that is not written in the same
slot now stays closed from the read phase to the next rising edge, and opens just before EQ. The
hold capacitor then stays on the bus for the whole slot, so no switch samples the bus on its own.
What is left of the bus term is the equalize switch's kT/C shared into the read, about
(Cbus/(C + Cbus))^2 of it, and the read switch's wideband noise, whose correlation time is about
0.1 ns and which the next stage's integration over the slot averages away. At code 7 the cell
read in a slot is rewritten in that slot, so its read must open before the write and the bus
holds the sample alone, as before. The phase driver makes the held window from a global gate
(HOLD, high from the read phase until the edge pulse) and the cell's own latched write select,
so nothing in the sequencer changed. The model testbench checks in its cell testbench whether
the read is still closed at the end of the slot, for a cell read in a slot of its own and for one
written in the same slot, and the model counts the bus term only where the switch opens early.
Its ``channel_noise_uvrms`` is now the worse of codes 0 to 6 and code 7, and both are printed.

Attempt 2, band limit (commit c6b7d24, on attempt 1). A 200 fF MIM capacitor on each LNA output
takes the output pole from about 19 to 15 MHz at tt, so less of the LNA's noise folds, for about
0.25 dB of gain at 6 MHz. The write residue (``echo_pct``) rose from 0.25 to 0.27%.

Attempt 3, bus hold capacitors (commit a51712a, on attempt 2). A 40 fF MIM capacitor on each
side of the read bus, at the V/I converter's input, halves the bus term at code 7, and longer
LNA loads (16.1 kOhm at tt) win back the read loss. The LNA's output common mode rose from 0.78
to 0.87 V at ss_cold, where the low-threshold write switches then ran out of overdrive: the
sampled output lagged by 5.9 ns (function 165.86 ns against 162), the old-sample echo rose to
2.6% and delay_step to 0.47 ns. The attempt was dropped.

=====================================  ======================  ======================  ======================  ======================
figure (tt / ss_cold / ff_hot)         before                  attempt 1               attempt 2               attempt 3
=====================================  ======================  ======================  ======================  ======================
channel_noise, worst code, uVrms       26.9 / 21.4 / 34.6      26.5 / 21.2 / 35.1      26.2 / 21.2 / 34.5      20.4 / 17.1 / 27.1
  codes 0 to 6, uVrms                  26.9 / 21.4 / 34.6      16.0 / 13.2 / 20.6      14.5 / 12.0 / 18.6      14.1 / 12.1 / 17.9
  LNA folded part, uVrms               15.5 / 12.8 / 19.6      15.5 / 12.8 / 19.7      13.8 / 11.6 / 17.5      13.3 / 11.6 / 16.6
  switch part, code 7, uVrms           22.0 / 17.2 / 28.5      21.5 / 16.9 / 29.1      22.2 / 17.8 / 29.7      15.5 / 12.5 / 21.4
  switch part, codes 0 to 6, uVrms     22.0 / 17.2 / 28.5      4.1 / 2.9 / 6.1         4.3 / 3.1 / 6.3         4.7 / 3.6 / 6.7
gain_6mhz, dB                          19.96 / 21.62 / 18.05   19.99 / 21.58 / 18.08   19.72 / 21.22 / 17.89   19.47 / 20.76 / 17.75
lna_noise, uVrms                       9.04 / 7.98 / 10.68     9.04 / 7.98 / 10.68     9.05 / 8.00 / 10.69     8.98 / 7.96 / 10.60
delay_step, ns                         0.27 / 0.32 / 0.34      0.15 / 0.22 / 0.28      0.15 / 0.16 / 0.26      0.11 / 0.47 / 0.15
pedestal, mV                           0.44 / 0.72 / 0.38      0.48 / 0.66 / 0.36      0.43 / 0.82 / 0.28      0.50 / 1.52 / 0.36
function, ns                           160.1 / 160.3 / 160.1   160.0 / 160.3 / 160.0   160.0 / 160.3 / 160.0   160.0 / 165.9 / 160.0
active_power at tt, uW                 298.0                   300.8                   300.8                   300.1
kept                                                           yes                     yes                     no
=====================================  ======================  ======================  ======================  ======================

The "before" column comes from the CI run of 2026-12-20 on commit 78d3925 (rows) and the model
testbench run of the same day. The model's switch part of codes 0 to 6 was not printed before the
held read and equals the code 7 figure there.

The kept design is attempt 2, with the filtered LNA supply and the stronger equalize drive that
came after it (sections below), and its figures are in the datasheet with their run. It meets
20 uVrms at codes 0 to 6 at every corner, but not at code 7, so the row's figure (the worse code)
stays missed and the row stays in signoff/pending. Code 7 is where this architecture runs out:
with eight cells and a delay of eight slots every cell holds a live sample, so the bus is the
only place that can hold the code-7 output while its cell is rewritten. Two ways past it are
outside this channel: a ninth cell, which would change the drawn core and the sequencer's slot
count, or a next stage that integrates the output current only while the read switch is closed
(about 4 to 10 ns of the slot), in the way that prototype II resets its summing node each slot
(Low-Power Receive-Electronics for a Miniature 3D Ultrasound Probe, section 5.4.4). The thesis's
prototype I avoided the charge-sharing read altogether with a source follower per cell (section
5.4.3), at a power that this channel's 600 uW budget can hold but that the plan did not take.

Folded LNA noise in a transient
-------------------------------

ngspice's devices make no noise in a transient, so the model's folding of the LNA noise by the
write sampling had not been seen in a simulation. ``make noise-check`` runs it. The command
testbench ``benches/noise_check.py`` (configuration ``sweeps/noise_check.toml``) drives the
channel's analog top from sources as the pedestal testbench does: CLK, RUN and the selects of
code 0 with real edges, repeating every 320 ns, the transducer at the input and sum_load on the
outputs. It includes circuits/ as they stand, so a change in the phase driver or a capacitor on
the LNA outputs needs no edit here.

Most of the LNA's output noise is drain-current noise, so a white current into each output node
(OUTP and OUTN, independent) stands in for it, and the node's own pole and the overlap's feedback
to the gate shape it as in the circuit. Each half gets 4kT n gamma gm + 4kT/RL from the model's
parameters at the same corner, which is 3.40 pA/rtHz at tt (gm 0.855 mS, n gamma 0.73, RL 14.3
kOhm). The gate network's noise is left out, because it is 2% of the LNA's in-band noise and
less of what folds. The currents come from numpy's generator with a fixed seed, one normal value
every 0.2 ns, interpolated linearly by ngspice's ``filesource`` model. The interpolation shapes
the density by sinc^4(f x 0.2 ns), which lowers the folded figure by 0.05 dB, and the testbench
prints the model's fold of exactly these sources (``model_injected_uvrms``) beside the result.
A PWL source was tried first, but ngspice searches a PWL source's points from the start at every
time step: 140,000 points into an RC node took 228 CPU-s for 28 us in a scratch run, against
0.8 s with ``filesource``. The seed is the parameter ``noise_seed``, because ``--at seed=`` is
taken by signoff's own mismatch seed and reached the testbench empty.

The switches' own noise is not simulated. Their on-resistance with the hold and bus capacitors
spreads it over a few GHz, which needs source steps of tens of picoseconds, and a noise current
across a switch would have to follow its conductance as it opens, or it integrates on the hold
capacitor. Both need sources inside the extracted core. The model's switch term
(``channel_noise_switches_uvrms``) therefore stands alone.

The differential bus is sampled 0.2 ns before each rising edge, after 24 slots of settling. A
least-squares fit takes out one mean per cell, because the cells' pedestals repeat every eight
slots and put a line at 6.25 MHz, and a 6 MHz tone of 1 mV at the source (0.51 mV at IN), whose
ratio of amplitudes on the bus and at IN gives the gain. The in-band power is Welch's estimate
with periodic Hann segments of 50 samples (2 us, so the band edges fall on 0.5 MHz bins), half
overlapped, each segment's mean and slope removed, integrated from 4.5 to 7.5 MHz. The fit takes
four of the band's 0.24 N degrees of freedom, and the estimate is scaled up by that share.
Seeds are pooled by their mean power. On white sequences the estimator reads the known density
to within 1% on average, and one seed of 700 samples scatters by 11% in power, so six seeds
give about 0.2 dB.

Development runs at tt, 100 slots after settling (``signoff sim`` of sweeps/noise_check.toml,
2026-12-20), against ``channel_noise_lna_uvrms`` = 15.49 uVrms and a gain of 20.23 dB from the
model testbench at tt the same day:

=====  ============  ================  ========  ==================
seed   noise scale   bus, uVrms        gain, dB  at IN, uVrms
=====  ============  ================  ========  ==================
1      0             0.70              20.03     0.07
1      1             166.8             20.08     16.53
1      2             333.4             20.14     32.81
2      2             291.8             20.10     28.86
=====  ============  ================  ========  ==================

The transient's own floor, with the sources at zero, is 47 dB below the folded noise, and
doubling the sources doubles the bus figure to within 0.01 dB. Seeds 1 and 2 at scale 1 (the
second halved) pool to 15.51 uVrms, against 15.49 for the model and 15.43 for its fold of the
injected sources alone. With 200 samples that agreement only holds to about 1 dB. The transient
used 64 to 70 CPU-s per simulated microsecond while other simulations shared the machine, so the
full run of six seeds of 700 slots (29 us each) takes about 3.2 CPU-hours.

The full run (``make noise-check``, six seeds of 700 slots at tt, 2026-12-20, commit 928d8a7,
the kept design of the channel-noise attempts) gave:

=====  ========  ==================  ===========  ============  ===============
seed   samples   gain at 6 MHz, dB   bus, uVrms   at IN, uVrms  CPU-s per us
=====  ========  ==================  ===========  ============  ===============
1      700       19.55               133.1        14.02         75
2      700       19.60               144.0        15.09         75
3      700       19.60               127.3        13.33         74
4      700       19.56               137.9        14.50         79
5      700       19.57               134.7        14.15         75
6      700       19.58               138.0        14.48         77
=====  ========  ==================  ===========  ============  ===============

The six seeds pool to 14.27 uVrms at IN over 4,200 samples, with a standard error of 0.14 dB from
the spread between seeds. The model testbench of the same run gives ``channel_noise_lna_uvrms`` =
13.83 uVrms, so the transient reads 0.27 dB above the model, and 0.32 dB above the model's fold of
the injected sources alone (13.76 uVrms). The tone read a gain of 19.58 dB against the model's
19.83 dB, and this 0.25 dB, which the input-referred figure takes in full, is most of the
difference. The model's gain has no term for the write settling (datasheet, channel gain), so we
take the folding itself as confirmed to within about 0.1 dB, and the model's folded LNA term as
about 0.3 dB low at tt for that reason. The switches' term (22.37 uVrms at code 7, 4.28 at codes 0
to 6) was not simulated. The run took 32 to 35 CPU-minutes a seed.

Circuit fault on the model
--------------------------

The open point of the first circuit fault, a wake switch closed in operation, is now caught. The
model testbench measures each gate's bias resistance with a test current, and the model counts
the noise of that resistance and of flicker as the LNA's gate network (``gate_noise_uv2``). The
plan's noise budget leaves 30 uV^2 to everything but the two halves' channel and load noise, so
the row ``gate_noise`` holds it there. It reads 1.3 to 2.6 uV^2 at the locked and crossed
corners. With the wake switches' gates taken from the wrong side of their inverter
(``tests/faults/wake_switch_polarity.patch``), the test current sees the switch instead of
510 kOhm, and the row reads 52, 40 and 74 uV^2 at tt, ss_cold and ff_hot (``signoff sim`` of the
model testbench in a scratch copy, 2026-12-20). The model follows the slip rather than missing
it: its LNA noise rose to 14.0 uVrms at ff_hot with the transistors' at 13.7, still 0.3 dB apart,
so the model_noise row alone would not catch it.

Logic fault
-----------

With the read pointer one slot short (``tests/faults/read_pointer.patch``, the cell read is
``slot - code`` instead of ``slot - code - 1``), the channel sequencer's testbench counts 1,799
failures (``benches/seq_bench.py`` in a patched copy, 2026-12-20, on the shared slot core).
Every code then gives a delay of 40 code ns, and code 0 reads the cell that it writes in the
same slot.

With a read that never clears its cell's fresh bit (``tests/faults/group_fresh_bit.patch``),
the group sequencer's testbench counts 487 failures and the channel's 366 (``seq_bench.py
group`` and ``seq_bench.py`` in a patched copy, 2026-12-20). A constant code reads exactly as
before, so only the cases with a code change fail: codes kept through PD, loads between wraps,
the load at slot 7, code increase and decrease, and mute.

Fresh bits after a code change
------------------------------

The first sequencer loaded the new code at a wrap and read ``slot - code - 1`` at once. With the
code going from 0 to 7, slots 16 to 22 read cells 0 to 6, which slots 9 to 15 had already read
and nothing had rewritten. The bus then repeated samples 320 ns old for 280 ns, a ghost echo in
a group whose delays grow between lines. The slot core now keeps a fresh bit a cell and channel.
At each edge the last slot's read clears its cell's bit, then the last slot's write sets its
own, and a cell is read only while its bit is set. A constant code reads exactly as before, and
the fresh bits also replace the old flag that held the reads off after release. The channel's
testbench gained the 0 to 7 and 7 to 0 cases and every pair of codes, and a monitor that flags
any cell read twice without a write between, apart from the model.

The wake flop's two asynchronous controls
-----------------------------------------

In the group, PD must set the wake state at once, because the clock may stop in power-down, and
RST_N must clear it while PD is low, so that a reset alone leaves wake_n high. That takes one
flop with an asynchronous set and clear. The slang front end of this Yosys rejects it ("multiple
asynchronous loads unsupported"), and a single asynchronous load of PD's level left an
``$_ALDFFE_`` cell that dfflibmap left unmapped. The stock ``read_verilog -sv`` front end
maps the flop to sky130_fd_sc_hd__dfbbp_1, so both flows now use it (a Yosys run of the group
sequencer, 2026-12-20). In the channel RST_N is tied high and the flop keeps only its set.

Sequencer through the stock flow
--------------------------------

``flow/run.py`` runs OpenROAD-flow-scripts on sky130hd with the slow and fast Liberty corners in
every session, the SDC read again after the clock tree, and a conb_1 tie cell padded before each
legalisation. Three things failed on the way (first runs of the flow, 2026-12-20):

- This OpenROAD rejects ``report_worst_slack -corner`` (STA-0562) and selects a corner with
  ``-scenes``, so the final report takes each corner's slack by ``report_checks -scenes``.
- Synthesis ties the input of the first synchroniser flop low, which puts a conb_1 in the design.
  It gets one site of padding on each side, which keeps npc.2 clean.
- The script's first reader took the line that counts unrouted nets for a slack line. It now
  reads that line first.

The first routed sequencer had 243 cell instances on a 6,097 um2 die, and its tightest path was
a select at the slow corner, 2.68 ns after the clock edge against 3 ns. With the fresh bits, the
falling-edge selects and the stock front end it has 379 instances (3,178 um2 of cells) on a
10,229 um2 die, and its selects have about half a period to spare. The tightest paths are now
wake_n at the slow corner (0.54 ns of setup slack against its 3 ns) and a code pin into the code
register at the fast corner (0.19 ns of hold slack) in the CI run of commit 7c01b02. The output
loads in the SDC are estimates from the phase driver's and wake switch's device sizes and a
route of 200 um (400 um for wake_n).

Read select latch
-----------------

In a group the selects reach nine phase drivers whose clocks may differ by 0.5 ns. With RD_SEL
feeding the read gate directly, a select that crossed half of VDD 0.5 ns before the edge opened
the new cell 0.09, 0.33 and -0.06 ns after the edge at tt, ss_cold and ff_hot, with its gate up
to 1.8 V before EQ, and overlapped the old cell's held read by 0.20 to 0.26 ns (a scratch copy of
the phase testbench with the earlier phase driver, ``signoff sim``, 2026-12-20). The new cell
then shared charge with a bus that still held the old sample. A select 6 ns late opened the new
cell in the middle of the read phase.

Each slice now holds RD_SEL in a latch. Its window, S3 AND SLOT OR NOT RUN, comes from a NAND of
S3 and SLOT, a NAND with RUN and an inverter. It opens 0.24 to
0.42 ns after HOLD falls and closes with S3, 0.20 to 0.26 ns before READ. It stays open while
RUN is low, because HOLD is high in power-down and a stale select would keep a read switch
closed. The phase testbench now shows no overlap, and the new cell's gate stays at or below
3.3 mV before its read phase. The extra load on S3 makes the read phase open about 0.1 ns later.
The latch's own setup is 0.11 to 0.16 ns (a scratch sweep in 0.05 ns steps), and inside it, at
tt, both cells were read, so the select timing keeps 0.2 ns for it.

The first latch was static, a pass gate, an inverter and a keeper like the write select's.
Active power rose from 298.6 to 302.2 uW at tt, because the window and the sixteen pass gates
switch every slot, and power-down current rose by 0.09, 0.09 and 0.24 nA from the new devices'
leakage (channel testbenches, ``signoff sim`` at the three corners, 2026-12-20). A longer NMOS
on the devices that are off in power-down did not reduce it. Its 53 devices also made every
whole-channel transient dearer: the channel testbench at tt took 301 CPU-s against 219 before
(three runs side by side on an idle machine, 2026-12-20), with 2,019 circuit equations against
1,708 and only 3.5% more time points. CI would then have needed about 178 CPU-minutes against
its ceiling of 160. The latch is now dynamic: the pass gate holds the select on the read gate's
inputs for at most one slot before the window refreshes it, and while RUN is low the pass gate
stays on, so nothing is held in power-down and the clock must run only while RUN is high, as
it must anyway. That drops 32 devices, and the channel testbench took 260 CPU-s in the same
comparison. The phase testbench read the same windows to 0.002 ns, with no overlap, at most
3.3 mV on a new cell's gate and the previous slot's cell read when the select comes too late.

With the dynamic latch the delay core's ``held_spread`` fell from 0.41 to 0.09 mV at ss_cold and
the pedestal row from 0.87 to 0.78 mV there (CI run of commit 7c01b02), while tt and ff_hot moved
by under 0.01 and 0.05 mV. The cause was not traced. Both testbenches start from an operating
point in which a latch with a keeper settles wherever the solver leaves it, and their first
round of reads is not settled (pedestal testbench warm-up, above), so a change in how the
latches start can move the second round by a few tenths of a millivolt. The rows keep their
limits.

Two testbench traps met on the way: ngspice reads a vector named ``eq`` as the equality
operator, so the phase testbench's net is ``equalize``, and at a 0.02 ns step limit the scratch
sweep stopped with "Timestep too small" at a falling clock edge, so the testbench keeps 0.05 ns,
which moved its figures by at most 0.004 ns.

Selects on the falling edge
---------------------------

With the read select latched, the group sequencer's first SDC asked its read selects to settle
within 2.3 ns of the rising edge at its clk port, and the phase testbench then gave 2.56 ns (the
latch's closing at ff_hot, 3.26 ns, less 0.5 ns of skew and 0.2 ns of setup). The routed group
sequencer delivered them at 2.69 ns at the slow corner: 1.08 ns of clock tree, 0.93 ns of clock
to output of the reset flop, 0.36 ns for the gate that holds the outputs low in power-down and
0.31 ns for the port buffer (group flow run, 2026-12-20). Repair had already sized the gate and
the buffer, and no clock tree setting brought the tree under about 1.0 ns.

The gate is needed because a reset that is already asserted at t = 0 gives the flops no edge in
simulation, and a budget of a few ns counted from the rising edge would stay fragile whatever
the routes. The sequencer now sends each slot's selects from flops on the falling edge, half a
period ahead of the slot. The latches are closed then, and they take the selects after the next
edge, so a select has about half a period to spare on either side. The state still moves on the
rising edge, and the falling-edge flops take the next slot's selects from it. Both testbenches
check that the selects change only on falling edges and run and wake_n only on rising ones. In
the first group flow run with this timing the selects arrived 3.06 ns after the falling edge at
the slow corner, with every path's slack positive, and the group gained 80 flops (18,002 um2 of
cells against 15,831).

Group sequencer in co-simulation
--------------------------------

``tests/test_group_cosim.py`` runs the group's co-simulation wrapper through d_cosim and checks
every channel's 18 bits after a serial load, and the order of the bits on SDO. Three traps were
met while writing it. ngspice node names are case-insensitive, so a digital node ``w0`` and an
analog node ``W0`` are one node, which first left every output unknown. ``eprint`` and
``eprvcd`` take at most 93 nodes, so the group's 163 output bits cannot be dumped by one of
them. The group's deck prints "output scheduled with impossible delay" once, 5 to 10 ps into the
run, and every output is right after it. The routed group's wr_sel ports drive 192 fF with a
0.84 ns slew at the slow corner, which is inside the library's limit and lands while the write
select latches are closed.

Nine-channel group in transistors
---------------------------------

The group top (circuits/kutbeam_group.spice) ties the read buses of nine channel cores into one
summing bus and reads it with one V/I converter, biased from channel 1's IVI. The channel core is
the channel without its converter, and the channel's own top is that core plus one converter, so
the channel's rows run on the same wiring the group uses. The channel's figures did not move with
the split (gain 19.53 dB and 159.99 ns at tt, ``signoff sim`` of the channel testbench,
2026-12-21). The summing bus is a paired route through the nine cores, 1,600 um at 0.15 fF/um a
side, lumped on the nine taps with 30 ohm a run, and CLK runs along a spine past the nine phase
drivers. The group sequencer's shared outputs take channel 1's port of the co-simulation
wrapper, and the other ports' copies of the shared bits stay digital and unloaded.

The first beamforming run put the misaligned set (every code 0) first, then element 8 alone, then
the aligned set, all in one 2.72 us record with the aligned codes shifted in during the first
two bursts. At tt it read 19.05 dB of aligned gain, 319.89 ns of summed delay, a coherent gain of
19.14 dB and the misaligned set 16.1 dB under the aligned one (ideal 17.7 dB), and cost 1405
CPU-s (``signoff sim``, commit ce3c75d). Its length was set by the code change: the misaligned
reads must end before the new codes apply, and a channel whose code rises from 0 to 7 stays
silent for seven slots after it (fresh bits). One 23-minute run would have set CI's wall time, so
the testbench was split in two. The beamforming testbench shifts the codes in while the delay
lines idle and then runs element 8 alone and the aligned set, and the misaligned testbench
starts right after reset with the codes that reset leaves (all 0). Element 8 is the lone channel
because its code is 0 in every set. The misaligned testbench cost 10.4 CPU-minutes at tt in the
first CI run of the split (commit f345baa), which took the whole run to 158.0 CPU-minutes, so it
runs behind ``make group-corners`` alone.

Five faults of the measurement were met on the way.

* The gains were first fitted about each window's median, as the channel's testbench does over
  its 1.2 us burst. Over the 17 to 23 samples of one Gaussian echo the median of the bus sat up
  to 0.6 mV off its baseline against a 1.6 mV peak, and the lone channel's gain moved by about
  1 dB with the window's margin. The fit now takes an offset of its own.
* A fit of each output against its element's IN leaves the LNA's dispersion over the echo's
  band in the gain, so the coherent gain compares the aligned output with the lone one sample by
  sample instead. The two are 19 slots apart, so both are sampled at the same phase of their
  pulses, and each is taken about its own mean.
* With the lone echo in the first slots after the release, the coherent gain read 17.43 dB,
  against 19.23 dB from the two fits (``signoff sim`` of sweeps/group_corners.toml,
  2026-12-21). In the first eight slots the channels join the bus one by one as their reads
  begin, and each step of the bus's offset entered the lone channel's window.
* With the aligned set first and the lone echo 19 slots after it, the coherent gain read
  16.65 dB (CI run of commit f345baa). The transducer's ringing keeps the aligned output at
  5.5 mV 320 ns after its centre and 1.5 mV after 480 ns, a tenth of its peak and as much as
  the lone output's own peak. The lone echo now comes first and the aligned set last.
* With the lone echo's reads starting in slot 10, two slots after every channel reads, the
  coherent gain read 18.38 dB at tt and 18.80 dB at ss_cold (``signoff sim`` and ``make
  group-corners``, 2026-12-21). The cells' first writes after the release pull the LNA outputs
  down by 17 mV for eight slots, and a channel at code 7 reads those cells eight slots later,
  so the bus's offset kept moving by about 1 mV under the lone echo. Its reads now start in
  slot 17.

Model read loss with the larger bias mirror
-------------------------------------------

With the bias mirror at w=16 l=8 the model testbench stopped at ss_cold in the CI run of commit
f345baa, because the group's core bus came out negative. The model took a core's bus from the
channel's read loss, and the cell testbench's read loss had moved from 0.894 to 0.965 at
ss_cold. The LNA's output level rose by 12 mV there, and the testbench read the cell from a bus
left near 0 V by its leakage, so the cell's charge crossed the converter's input capacitance
over most of its range, and 50 mV more or less of that start moved the read loss by 8%. The
channel's own noise estimate at ss_cold rose from 21.2 to 32.7 uVrms with it. The cell
testbench now starts the bus at the middle of its two input levels, which reads 0.883, 0.895
and 0.871 at tt, ss_cold and ff_hot (a bus of 37.6 to 37.9 fF at every corner, ``signoff sim``
on 2026-12-21), and the group's core bus is the channel's measured bus less its route and its
converter's input.

Time and CPU of the group (G1)
------------------------------

A nine-channel transient costs about 500 CPU-s per microsecond while the delay lines run and
about 100 CPU-s per microsecond while they idle with CLK running (``signoff sim`` at tt,
2026-12-21, with KLU): 1405 CPU-s for the first 2.72 us beamforming record, and 179 CPU-s for
2 us of power-down. A single channel takes 35 to 70 CPU-s per running microsecond, so the group
costs about nine to fourteen channels' time.

KLU, ngspice's other sparse solver, solved the channel testbench at tt in 165 CPU-s against
209 with the default solver, run side by side on the same deck (scratch, 2026-12-21), and the
figures agreed to 0.002 dB and 0.002 ns. Every transient testbench now sets it; lna_noise keeps
the default, because KLU breaks ``.noise``. Raising the time step limit from 2 to 4 ns made the
same run slower (187 CPU-s), so the limit stays; it is also what keeps the bus residue right (bus
residue and the time step, below). The group's power-down testbench starts from a power-down
operating point instead of sleeping after a run, and averages the last twelve clock periods of a
0.72 us record, which cut it from 179 to 72 CPU-s at tt. Two shortcuts failed on the way. A
``tran`` without a step limit takes its print step as the limit, so a first run with a 0.1 ns
print step crawled. A 10 ns limit was fast but read -0.013 uA, because the clock's displacement
currents no longer cancelled over the average, so the testbench keeps the channel's 2 ns.

The group's configuration first ran the beamforming and misaligned testbenches at tt in CI. The
CI run of commit f345baa, which missed two rows fixed since, took 1438 s and 158.0 CPU-minutes
(110.6 for kutbeam, 3.1 for delay_core, 44.4 for kutbeam_group, of which beamforming 21.5 and misaligned 10.4). With the
misaligned testbench moved out, the run of commit 38c738a took 1666 s and 167.4 CPU-minutes
(124.5, 3.2 and 39.6), over the 160 ceiling, because the machine ran slower and the longer
beamforming record took 26.7 CPU-minutes alone and set the wall time. ``sweeps/cpu.py`` read,
in CPU-minutes, for that run:

=================================  ======  =======  ======  ======================
testbench                          tt      ss_cold  ff_hot  CPU-minutes, 3 corners
=================================  ======  =======  ======  ======================
channel                            3.41    3.29     3.40    10.1
codes                              6.27    6.22     7.36    19.9
hd2                                5.73    5.64     5.95    17.3
lna_noise                          0.02    0.02     0.02    0.06
model                              0.42    0.41     0.38    1.2
pedestal, 30 samples               15.98   14.82    15.15   46.0
phase                              0.37    0.35     0.39    1.1
power                              4.10    3.95     3.27    11.3
wake                               4.92    4.86     4.91    14.7
seq_bench and seq_flow (once)      2.46                     2.5
group: beamform                    26.73                    26.7
group: group_power                 1.48    1.15     1.14    3.8
group: spread, 30 samples          0.37    0.38     0.38    1.1
group: group_seq and group_flow    5.12                     5.1
=================================  ======  =======  ======  ======================

The beamforming and misaligned testbenches therefore run behind ``make group-corners`` at all
three corners (doc/group_corners.rst), and the group's configuration keeps its power-down,
spread, sequencer testbench and flow. The CI run of commit a807e4d then took 1252 s and 139.2
CPU-minutes (122.2 for kutbeam, 3.6 for delay_core, 13.4 for kutbeam_group), with the same
figures. Two cheaper records were tried on
paper and dropped: shifting the codes in on a faster clock while the delay lines idle would save
about 2 CPU-minutes, and starting the cells from the LNA's level by ``.ic`` would hide the
start-up after RST_N that the testbench must wait out. Two tolerance changes to the channel's
testbenches were tried at tt on the same deck and dropped as well: the pedestal testbench with
a 1 ns step limit ran 5% faster with the same figures, and the codes testbench at
reltol = 1e-4 with a 2 ns limit ran slower than with its 0.2 ns limit.

Channel-to-channel gain spread
------------------------------

The spread testbench gives one channel's gain from IN to its share on the summing bus, with
mismatch: the LNA's gain from an ``.ac`` and cell 0's share from a short transient of the drawn
core, with the other eight channels' cells, buses and the route as its bus load. Its gates come
from sources with the phase driver's timing at tt, because the phase driver itself cost 10 CPU-s
a run against 0.6. With the bias mirror at w=4 l=2 it read a sigma of 0.202, 0.207 and 0.182 dB
at tt, ss_cold and ff_hot over 30 samples (``signoff sim`` on commit 723d123), against the
0.1 dB that +-0.3 dB at 3 sigma allows. The cell's share spreads by only 0.006 to 0.013 dB, and
the LNA carries the rest. A fit over the samples put 0.16 to 0.18 dB on the LNA's 20 uA from the
mirror (XM0 against XM1, 2.0 to 2.4%), 0.05 to 0.06 dB on the LNA's diode against XM1 and
0.03 dB on the load resistor. The mirror's three devices now take 16 times the area at the same
W/L (w=16 l=8), and the same draws read 0.085, 0.085 and 0.079 dB. Two faults were met while
writing the testbench. Leaving out the extracted hold-node wiring (26 to 30 fF a node) made the
share 12% high, and a bus left at its leakage level before the first read turned the two sides'
capacitance mismatch into gain errors of up to 0.2 dB, so the bus now starts at the cells'
common mode.

The row takes the sigma of the gain with a limit of 0.1 dB rather than its 3 sigma against
0.3 dB, because signoff's "3sigma" statistic judges the mean less and plus 3 sigma against the
limits, and on a figure whose mean is the channel's gain that would hold the gain, not its
spread.

Supply rejection of the LNA
---------------------------

The two LNA halves now run on a filtered supply, VDDL, which a resistor of five res_high_po units
in parallel (1.7 kOhm at tt) feeds from VDD and 165 pF of NMOS gate holds to VSS. The bias diode
stays on VDD and feeds the mirror through one more unit of the same resistor (XRD, 8.5 kOhm), and
the gate bias resistors and the wake switches take their level from ILNA below it. At 20 uA that
unit drops as much as the five units drop at the halves' 100 uA (168 mV at tt), so the halves keep
the diode's gate-source voltage and its 2.5:1 ratio.

Each gate couples to its source and well through Cgs and Cgb (about 2.4 pF) and to VSS through its
own network. A ripple v on the sources reaches the gate as H v, with H = Yvdd / (Yvdd + Yvss), and
each half passes gm RL (1 - H) v to its output. Referred to IN, the differential supply gain is
H(signal) - H(replica). At 6 MHz the transducer is at series resonance, so the signal gate sees Rs
(253 uS) beside Cp (309 uS), while the replica gate sees 11.55 pF (435 uS). With the model's
parameters at tt this gives H = 0.159 + j0.101 on the signal gate and 0.170 on the replica, a
difference of -19.9 dB, nearly all of it the imaginary part that the transducer's resistance
makes. The lna_noise testbench read -18.8 dB.

A replica network without loss has an imaginary admittance, so its H is real. The best it can do
is match the real part of H(signal), which leaves -19.9 dB. Matching the imaginary part needs a
conductance at the replica gate like the transducer's, and that brings the thermal noise
4kT Re(Z) that Rs brings to the signal gate, about 49 uV^2 in band at tt by arithmetic, against the
30 uV^2 that the plan's budget leaves to everything at the gates. So the ripple has to be stopped
before it reaches the sources. Behind R and C it falls by ``|1 + R (Ylna + j w C)|``, where Ylna, about
2 gm (1 - H) or 1.4 mS, is the halves' own source conductance.

The attempts are below, all ``signoff sim`` runs of the lna_noise testbench at tt, ss_cold and
ff_hot on 2026-12-20. The first line is the circuit as it was. Both versions with the diode on
the shared VDDL also had the bias mirror's LNA output raised from 20 to 20.5 uA (w=4.1), to make up
for the halves' lower drain-source voltage.

.. list-table::
   :header-rows: 1
   :widths: 40 18 18 18 6

   * - circuit
     - psrr_db
     - lna_noise, uVrms
     - LNA gain, dB
     - kept
   * - as it was
     - 18.78, 18.49, 18.87
     - 9.04, 7.98, 10.69
     - 21.21, 22.68, 19.46
     -
   * - replica capacitor 12.45 pF (real parts matched)
     - 18.80, 18.38, 19.06
     - 9.04, 7.99, 10.69
     - unchanged
     - no
   * - replica capacitor 9.9 pF
     - 18.42, 18.44, 18.18
     - 9.02, 7.97, 10.67
     - unchanged
     - no
   * - replica matched at 6 MHz (3.4 kOhm and 20 pF, beside 5.6 pF)
     - 49.4, 40.4, 49.4
     - 11.53, 10.27, 13.32
     - unchanged
     - no
   * - VDDL shared with the diode, 2.6 kOhm, no capacitor (tt only)
     - 30.81
     - 10.07
     - 20.12
     - no
   * - VDDL shared with the diode, 1.7 kOhm, 165 pF varactor
     - 39.34, 39.41, 38.90
     - 9.05, 8.03, 10.68
     - 21.20, 22.59, 19.49
     - no
   * - VDDL shared with the diode, 1.7 kOhm, 165 pF NMOS gate
     - 39.35, 39.94, 38.45
     - 9.05, 8.02, 10.69
     - 21.20, 22.60, 19.49
     - no
   * - halves on VDDL, diode on VDD behind XRD
     - 38.05, 38.68, 37.10
     - 9.15, 8.07, 10.84
     - 21.03, 22.49, 19.26
     - yes

Why the others were dropped:

- Retuning the replica capacitor moved the rejection by less than 0.5 dB, as the arithmetic says.
  It would also undo the wake matching, which wants the transducer's low-frequency capacitance.
- The resistive replica met the transducer only at 6 MHz. Its worst rejection in band was 21.0 to
  21.6 dB, it added 51 uV^2 of noise at tt, and its low-frequency capacitance is 25.6 pF.
- A resistor alone in the shared supply cost 1.1 dB of gain and 1 uVrms of noise at tt. The signal
  current flows through it, and the replica gate follows the source node through its Cgs, so part
  of the signal comes back on the replica half. The capacitor shorts that node in band.
- The first capacitor was the kit's varactor (sky130_fd_pr__cap_var_lvt, 400 units of 10 by 5 um).
  The channel, wake and power testbenches at tt then failed in the operating point with
  ``Error: -5487.1 out of range for cosh``, which comes from the varactor model's charge
  expression while ngspice steps the node voltages. NMOS gate of about the same area took its place.
- With the diode on the shared VDDL the wake was too slow. The bias line and VDDL then settle
  together with a time constant of about R (C + 6 Cb), where Cb is the 29 pF on the bias line and
  6 is the current of the halves and the diode over the diode's own, which comes to about 0.6 us.
  In a scratch front-end transient at ss_cold (PD released at 0.2 us, WAKE_N high at 4.28 us) the
  bias line was still 2.4 mV above its final value when WAKE_N rose. The channel gain fell to
  19.56 dB at tt and 20.50 dB at ss_cold, and the wake row read 0.092 and 0.369 mV there. With the
  diode on VDD behind XRD, VDDL settles in about C / (1/R + 2 gm), some 70 ns, and the bias line
  in Cb times XRD plus the diode's 1/gm, about 0.33 us. In the same transient the gates came
  within 30 uV of the bias line by the time WAKE_N rose.

The kept circuit costs 0.2 dB of LNA gain and 0.1 to 0.16 uVrms of LNA noise. VDDL lies 0.15 to
0.18 V below VDD, the halves' drain-source voltage falls by as much, and channel-length modulation
takes about 1.3% of their current. The bias line now sits 1.03 to 1.26 V below VDD (0.44 V above
VSS at ss_cold), where the mirror's output device still has 0.43 V of drain-source voltage. The
21 NMOS gates of 100 by 10 um take about 21,000 um2 before layout. The other figures of the kept
circuit, from ``signoff sim`` runs of the same day:

======================================  =======  =======  =======  ========================
figure                                  tt       ss_cold  ff_hot   before (tt, ss, ff)
======================================  =======  =======  =======  ========================
psrr_db, worst in 4.5 to 7.5 MHz        36.85    37.07    36.43    16.39, 15.56, 17.21
supply_gain_db (differential)           -17.03   -16.18   -17.84   2.43, 4.19, 0.58
supply_cm_gain_db                       -1.93    -1.30    -2.72    19.33, 20.79, 17.58
channel gain_db                         19.76    21.42    17.85    19.96, 21.62, 18.05
wake error_mv                           0.067    0.085    0.063    0.067, 0.068, 0.063
active_uw                               295.4                      298 at tt
pd_ua                                   0.031             0.095
model noise_error_db                    0.35     0.34     0.25     0.40 at tt
model gate_noise_uv2                    1.78     1.37     2.52     1.77 at tt
======================================  =======  =======  =======  ========================

The earlier channel, wake and power figures are the datasheet's, from the CI run on commit
78d3925. The model testbench builds the signal transistor's flicker deck at the LNA's operating
point, and it now takes the transistor's source level from the LNA deck, because the source is no
longer at VDD. Both planted faults of the LNA still fail their rows in scratch copies: with the
signal load at l=4.3 lna_noise reads 33.3 to 47.5 uVrms, and with the wake switches on the wrong
phase gate_noise reads 67.6 uV^2 at tt. The row ``supply_rejection`` holds psrr_db at 30 dB or
more at every corner.

Output charge per slot
----------------------

The group's summing node integrates the channel's current, so what the next stage receives is the
charge of IOUTP - IOUTN in each 40 ns slot, not the bus sampled before the edge. The channel
testbench now senses both outputs with 0 V sources between the channel and ``sum_load`` and
prints four figures beside the gain. ``charge_fc_per_mv`` is the slot charge fitted to IN at the
delay of the gain fit (fC per mV at IN, which is the same number as pC per V), and
``charge_gm_us`` is the same divided by 40 ns. ``leakage_pct`` is the fitted share of the
previous slot's sample in each slot's charge. ``vi_gm_us`` is the converter's Gm, the slope of
the held differential current against the held differential bus with the sign turned (the PMOS
pair's current rises as its gate falls). ``charge_ratio`` compares the slot charge with that of
the held current kept for a whole slot.

The current follows the whole bus waveform. It carries the previous sample until EQ has shorted
the bus, is zero until the read, and only then takes the new sample, which is why the charge
ratio is 0.87 to 0.94. In the testbench the drains also sit on 30 kOhm and 1 pF a side, so each
drain still holds part of the previous slot's voltage when the next slot starts (a 30 ns time
constant), and through the converter's output resistance this draws a current of the opposite
sign that decays over the slot. In the tt record it starts at -5% of the previous held current
right after EQ. This tail is the testbench's and not the converter's, and it hides most of the
converter's own leakage in the printed figure.

To separate the two, the channel testbench was run at ss_cold in scratch copies with the summing
node load replaced, first by 0.3 V sources (a virtual ground) and then by 3 kOhm into 0.27 V
(``signoff sim`` on 2026-12-20, with the earlier equalize drive):

==============================  ===========  ============  =====  ======
load at each output             charge       leakage       Gm     ratio
==============================  ===========  ============  =====  ======
30 kOhm and 1 pF (sum_load)     15.29 fC/mV  3.61%         36.06  0.879
3 kOhm                          15.51 fC/mV  6.77%         37.46  0.857
0.3 V source                    15.62 fC/mV  6.76%         37.71  0.857
==============================  ===========  ============  =====  ======

The converter's own leakage into a virtual ground is therefore about 6.8% at ss_cold with the
earlier drive, and the testbench load removes about 3.1 points of it and 4% of Gm. A 3 kOhm
summing node changed the leakage by 0.01 point against the virtual ground, so an integrator that
presents an input impedance of 3 kOhm or less at the summing node keeps the load's share of the
leakage below 0.1 point. Only a resistance was run, so a reactive input is to be checked in the
group's own testbench. The channel testbench keeps ``sum_load``, because the gain and function
rows are defined on it.

With the stronger equalize drive below, the channel testbench printed (``signoff sim
signoff/kutbeam.toml channel codes --corner tt,ss_cold,ff_hot -j 2``, 2026-12-20, before and
after the drive change):

=========  ========================  ===========  ==========  ========  =====  ===========
corner     drive                     charge       equivalent  leakage   Gm     gain
=========  ========================  ===========  ==========  ========  =====  ===========
tt         earlier                   13.03 fC/mV  325.8 uS    0.64%     35.61  19.963 dB
tt         stronger                  12.98 fC/mV  324.5 uS    -0.58%    35.61  19.964 dB
ss_cold    earlier                   15.29 fC/mV  382.1 uS    3.61%     36.06  21.619 dB
ss_cold    stronger                  15.19 fC/mV  379.7 uS    0.85%     36.06  21.613 dB
ff_hot     earlier                   10.40 fC/mV  260.1 uS    -0.72%    34.60  18.046 dB
ff_hot     stronger                  10.37 fC/mV  259.3 uS    -1.43%    34.60  18.045 dB
=========  ========================  ===========  ==========  ========  =====  ===========

The delay read 160.06, 160.31 and 160.08 ns before and 160.06, 160.23 and 160.08 ns after.
Into the 0.3 V sources at ss_cold the stronger drive gave 15.52 fC/mV, a leakage of 3.92% and
a Gm of 37.71 uS (scratch copy, ``signoff sim``, 2026-12-20), so the converter's own leakage
fell from 6.8 to 3.9% there. What is left is the previous sample's current until EQ has shorted
the bus, worth about 1.3 ns of held current, and it falls further only if EQ starts sooner after
the edge.
The sense sources alone did not move the gain or the delay (19.96, 21.62 and 18.05 dB in the
CI run of 2026-12-20 on commit 78d3925).

With the held read the bus carries the previous sample until its read switch opens just after
the edge, and EQ follows about 0.05 ns later. The CI run of 2026-12-20 on commit edf06ee and a
scratch copy of it with 0.3 V sources in place of ``sum_load`` (``signoff sim`` of the channel
testbench, same day) gave:

=========  ================  ===========  ==========  ========  ========  ======
corner     load              charge       equivalent  leakage   Gm        ratio
=========  ================  ===========  ==========  ========  ========  ======
tt         sum_load          12.26 fC/mV  306.4 uS    -0.46%    35.67 uS  0.907
tt         0.3 V source      12.57 fC/mV  314.3 uS    2.67%     37.53 uS  0.883
ss_cold    sum_load          14.09 fC/mV  352.2 uS    0.99%     36.17 uS  0.866
ss_cold    0.3 V source      14.37 fC/mV  359.3 uS    4.00%     37.79 uS  0.845
ff_hot     sum_load          9.91 fC/mV   247.7 uS    -1.31%    34.71 uS  0.931
ff_hot     0.3 V source      10.21 fC/mV  255.4 uS    2.07%     36.80 uS  0.905
=========  ================  ===========  ==========  ========  ========  ======

The converter's own leakage is 2.1 to 4.0% of the previous sample, about the held current of the
1 to 1.6 ns between the edge and the end of EQ's rise, and the testbench load hides about three
points of it. The charge per mV at IN fell by 4 to 7% against the earlier read, mostly with the
gain, which the band limit and the filtered supply lowered by 0.4 to 0.6 dB.

Equalize drive at ss_cold
-------------------------

EQ is a NOR of SLOTN and S2 in the phase driver. With 0.84/0.25 um PMOS in series it rose only
to 1.64 V on 1.7 V at ss_cold and was above 90% of VDD for 1.1 ns, and the slow S2 edge of the
delay chain ended it before the series stack had lifted it further. How much the bus kept then
depends on its common mode. In a scratch testbench of the phase driver, the extracted core and
the converter (ideal line sources, 0.05 ns step, 2026-12-20) the bus kept 0.007% of the previous
sample when the read opened at a common mode of 0.72 V, but 1.09% at 0.77 V, which is where the
whole channel's bus sits at ss_cold (0.74 to 0.77 V). The codes testbench of the earlier
design, run in a scratch copy with the new figures and a 0.2 ns step, read an equalize residue
of 1.90% at ss_cold and an echo of 0.22% of the previous sample passed on by the read.

The PMOS on SLOTN is now 2/0.25 um and the one on S2 1.5/0.15 um, which has the gate area of
the old one, so S2 is no slower. The PMOS on S2 is on in power-down, so it can be short, while
the one on SLOTN is off there and keeps the longer channel for leakage. The NMOS on S2 is
0.84 um wide, so that EQ falls as soon as S2 crosses its threshold and the gap to the read
grows. EQ now reaches 1.705 V at ss_cold and stays above 90% of VDD for 2.0 ns. The phase
windows below are from the same scratch testbench (50% of VDD, times after the rising clock
edge in ns, range over the slots of the record):

=========  ===========  =====  ===========  =============  ===========  ==========
corner     EQ           peak   RD opens     RD closes      WR opens     WR closes
=========  ===========  =====  ===========  =============  ===========  ==========
tt         0.72-2.69    1.80   4.05-4.16    8.09-8.13      10.78-11.10  0.29-0.31
ss_cold    0.94-3.47    1.71   5.14-5.31    10.22-10.28    13.58-14.02  0.36-0.39
ff_hot     0.57-2.23    1.90   3.37-3.45    6.73-6.77      9.03-9.27    0.24-0.26
=========  ===========  =====  ===========  =============  ===========  ==========

With the earlier drive the same testbench gave EQ 0.95-2.71, 1.28-3.53 and 0.74-2.18 ns and the
read opening at 3.90, 4.96 and 3.25 ns at tt, ss_cold and ff_hot. EQ now ends 1.36, 1.67 and
1.14 ns before the first read opens (1.19, 1.43 and 1.07 ns before), the read ends at least
2.26 ns before the write opens, and WR falls within 0.39 ns of the edge. The read phase opens
0.12 to 0.18 ns later than before, because S2 drives a little more gate.

The power testbench read an active power of 298.5, 273.6 and 324.9 uW and a power-down
current of 0.0111, 0.0900 and 0.0836 uA at tt, ss_cold and ff_hot (``signoff sim``,
2026-12-20), against 298 uW at tt and 0.0111, 0.0900 and 0.0836 uA in the CI run of commit
78d3925. The wider PMOS on SLOTN leaks too little at L = 0.25 um to show.

The codes testbench now prints ``equalize_residue_pct``, the share of the previous held bus
sample still on the bus when the next read gate rises through half its swing, and
``echo_one_slot_pct``, that residue times the share the read passes on (one minus the line's
gain, about 0.15). It read (``signoff sim``, 2026-12-20, the same run as above):

=========  =================  =================  ===============  ==========
corner     equalize residue   one-slot echo      delay_step       echo_pct
=========  =================  =================  ===============  ==========
tt         -0.155%            0.022%             0.349 ns         0.246%
ss_cold    -0.118%            0.014%             0.303 ns         0.249%
ff_hot     -0.206%            0.031%             0.266 ns         0.225%
=========  =================  =================  ===============  ==========

delay_step read 0.265, 0.319 and 0.343 ns before, with the earlier drive and the 2 ns step.

Bus residue and the time step
-----------------------------

The whole-channel testbenches limit the time step to 2 ns at ngspice's default tolerances. In
the scratch phase driver testbench at ss_cold that limit left -2.8% of the previous sample on
the bus when the read opened, and a 0.5 ns limit 4.3%, where a 0.05 ns step gave 0.007%. A
0.2 ns limit or reltol = 1e-4 gave the fine-step result, and method = gear did not. The codes testbench, which prints the
residue, now limits the step to 0.2 ns. At ss_cold that took 6.6 CPU-minutes against 5.5 with
the 2 ns limit, and the three corners of channel and codes took 32.2 CPU-minutes together against
27.7 before. The channel testbench keeps its 2 ns limit, because its rows must read as before.

One-slot echo from a fit to the line input
------------------------------------------

The first one-slot echo was fitted like the old-sample echo, with the bus fitted to the line
input at the measured delay and one slot later together. At 6 MHz one slot is close to a
quarter period, so the aligned delay takes up most of the echo. On a generated record with a
0.5% echo the fit read 0.13%, and a fit that searched the delay as well read 0.50%. On the
whole channel, though, the searched fit read -0.1 to 1.1% from code to code at tt, at reltol =
1e-4 as at the default, where the bus kept no more than 0.01% before the read. Each code's burst
holds only seven to ten large samples, and what the fit does not model (most likely the cells'
own gains and pedestals and the write kicks on the line input) moves it by that much. The residue is now taken
from the bus itself just before each read opens, which needs no model of the line.

Write select latch and the clock's duty cycle
---------------------------------------------

The sequencer sends each slot's selects on the falling edge, and the phase driver's write select
latch was open during the read phase, which closes 6.8 to 10.2 ns after the rising edge at the
locked corners and 11.45 ns at ss_hot_1v7. A clock high for less than that let the latch take
the next slot's write select, so every cell was written a slot early and the channel read
40 (code + 2) ns (review row B2: 200.1 ns at code 3 with a 20% duty clock at ss_cold). The write
select latch now shares the read select's window, S3 AND SLOT OR NOT RUN, which closes 2.95 to
5.57 ns after the edge at the locked and crossed corners. SLOT holds the write gate shut through
the window, and the read gate's held term sees the slot's write select from the start of the
read phase. The window now drives sixteen pass gates, so its NAND and inverter take twice the
width, and the latches close at the same time as before to 0.003 ns at tt.

The phase testbench now runs its select pattern three times, with the clock high for 20, 10
and 30 ns, and the selects moving 1 ns after each falling edge. It counts the slots in which a
cell other than the one the selects ask for is written or read. With the old phase driver the
same deck counted 7 of 7 slots wrong at 25% duty at ss_hot_1v7 (each slot wrote the next slot's
cell) and 0 at ss_cold, where the latch closed 0.9 ns before the select moved, and 7 of 7 at 20%
duty at ss_cold (``signoff sim`` of a scratch copy, 2026-12-21). With the new one every count is
0 at 25, 50 and 75% duty at the three locked and the seven crossed corners, and the write latch
node takes its select 0.60 to 1.04 ns after the edge, against 5.44 ns at ss_cold with the old
latch. The three runs cost about 67 CPU-s a corner against 26 for one.

Delay line idle through the wake window
---------------------------------------

After a PD release the sequencer used to start the slots at once, so the delay line sampled
the LNA's outputs while its bias was still settling, and the converter passed those samples to
the summing node, for the 4 us of the wake window. Nothing useful is sampled there, and the
phase driver switches every slot. The slots now start two rising edges after wake_n rises, so
the delay line idles (RUN low, CLK gated at the phase driver's input) through the wake window,
and the first slot starts 4.38 us after PD falls in the testbenches (PD released at 200 ns).

Every whole-channel testbench passes through a PD release, and an idle channel costs ngspice
far less than a running one. At tt the channel testbench took 107 CPU-s against 208 before, and
the wake, power and hd2 testbenches 130, 86 and 212 CPU-s (``signoff sim``, 2026-12-21, with
other runs sharing the machine). The codes testbench took 350 CPU-s, because its 0.2 ns step
limit holds through the idle part too. The CPU table below has the figures of the CI run.

The cells' first writes pull the LNA outputs down for about eight slots. With the burst 0.3 us
after slot 0, the channel testbench at ff_hot read 17.668 dB in every run on this machine but
the first CI run of the change (commit 6bf28b2), which read 17.361 dB. That run's deck, netlist
and sequencer were the same, and its record shows the delay line writing irregularly for its
first sixteen slots: some slots of the first frame left their cell unwritten, and the next
frame's writes found those cells empty. The same deck rerun in the same clone with the same
environment read 17.361 dB again, and with more nodes saved and an earlier record start it read
17.668 dB, so the difference follows ngspice's time steps and was not traced further. The channel
testbench's burst now starts 20 slots after the delay line (5.2 us) and the codes testbench's
first code loads 24 slots after it (5.34 us), clear of that start-up. The wake row, which begins
5 us after PD falls, read the same at ff_hot in both kinds of run (0.0178 mV).
The power testbench takes its active power over the microsecond before PD rises again at
5.5 us, with the delay line running. The wake row now covers the delay line's own start as well:
the output 5 us after release reads 0.082, 0.022 and 0.018 mV from its settled value at
ss_cold, tt and ff_hot, against 0.021, 0.013 and 0.017 mV before (``signoff sim``, 2026-12-21,
and the CI run of commit 38c738a). Each bus side on its own settles to within 1.3 mV at ss_cold.

Gain with channels muted: three attempts
----------------------------------------

A muted channel reads no cell, so the summing bus averages over 8C + Cbus instead of 9C + Cbus
and every other channel's gain rises (review row B1). The ``muted`` testbench gives one channel's
gain from IN to its share on the summing bus, as the spread testbench does, with the other eight
channels' cells in groups of four, three and one switched as the phase driver switches them. On
the design as it stands it reads +0.84, +0.85 and +0.82 dB with one channel muted and +3.98, +4.08
and +3.87 dB with four, at tt, ss_cold and ff_hot (``signoff sim``, 2026-12-21), against our own
rows' +-0.3 dB. With three muted it reads +2.80, +2.86 and +2.73 dB, which is what the review
gives for four. Every attempt below kept a muted or silent channel's cell on the bus as a load
and had to empty it first, and the equalize switch with the 1 um read switch could not.

1. A channel with nothing to read still selected its pointer's cell, with a new select RD_ZERO,
   and its phase driver closed that cell's read switch with EQ as well as in the read phase and
   the held read (commit 39c7438). The capacitance held (0.001 dB of shift with the muted cells
   empty), but the switch closed 1.3 to 1.8 ns after the edge at tt, EQ fell at 2.4 to 2.9 ns,
   and the cell kept 34%, 80% and 13% of its own sample at tt, ss_cold and ff_hot, so a muted
   channel still reached the sum at that fraction of a read channel. With channels 1, 3, 7 and 9
   muted the beamforming testbench read the aligned sum at 16.16, 18.32 and 14.95 dB over one
   channel's share against 13.98 (``make group-corners`` on commit e72eee8, doc/group_corners.rst),
   and the four-muted shift read -0.51 dB at tt.
2. The same, with a muted channel's writes turned off, so that its cells would empty further in
   every frame (scratch copy, 2026-12-21). An emptied cell that sits on the bus through the read
   takes the bus's value, though, and carries it into its next zeroing, so the leak turned into an
   echo of the sum: -1.39 dB of shift with four muted at ss_cold.
3. The cell's read switch closed from just after the edge through the whole of EQ and into the
   read phase (scratch copy, 2026-12-21). With the testbench's gates driven that way the shifts met
   the rows at tt and ff_hot and the leak fell to -43 and -61 dB, but ss_cold still left about 45%
   in the cell (-27 dB, four-muted shift -0.52 dB), because the read switch is weak at the bus's
   0.78 V there. In the phase driver, a read that opens with the slot latch also opens before the
   latched select has moved, and the next slot's cell saw a 0.45 V (tt) to 0.69 V (ss_cold)
   glitch on its gate in the phase testbench.

Each attempt let a muted channel's own signal through, which a mute must not do, so the design
keeps muted channels off the bus and both rows stay in signoff/pending. Emptying a cell well
enough needs a path of its own, for example an empty pair with its own shorting switch in the
drawn core that a channel with nothing to read switches onto the bus, which its read bus budget
must then hold. The near-field mode's gate switches, which disconnect the LNA's gate from IN,
could also mute a channel at its input and let it read its cells as usual.

CPU after the review repairs
----------------------------

The delay line now idles through the wake window, and the CI run of commit 39493c1 on
2026-12-21 took 744 s on 8 cores and 89.3 CPU-minutes of signoff (75.1 for the channel, 2.7 for
the delay core, 11.5 for the group), on a machine with nothing else running. ``sweeps/cpu.py``
read, in CPU-minutes, with the CI run of commit 38c738a beside it (the channel's run there on a
slower day, 124.5 against 110.6 CPU-minutes for the same circuits in the run before it):

=================================  ======  =======  ======  =================  =================
testbench                          tt      ss_cold  ff_hot  3 corners, 39493c1  3 corners, 38c738a
=================================  ======  =======  ======  =================  =================
channel                            1.51    1.53     1.49    4.5                10.1
codes                              4.22    3.99     4.06    12.3               19.9
hd2                                2.55    2.58     2.49    7.6                17.3
lna_noise                          0.01    0.01     0.01    0.03               0.06
model                              0.35    0.34     0.36    1.1                1.2
pedestal, 30 samples               12.69   12.01    12.74   37.4               46.0
phase, three clock duties          1.06    0.97     1.10    3.1                1.1
power                              1.01    1.00     0.96    3.0                11.3
wake                               1.52    1.47     1.47    4.5                14.7
seq_bench and seq_flow (once)      2.12                     2.1                2.5
group: group_power                 2.53    2.52     6.04    11.1               3.8
group: spread, 30 samples          0.47    0.47     0.57    1.5                1.1
group: muted                       0.02    0.04     0.02    0.08
group: group_seq and group_flow    6.03                     6.0                5.1
=================================  ======  =======  ======  =================  =================

The five whole-channel testbenches went from 73.3 to 32.0 CPU-minutes over the three corners.
The pedestal testbench, which starts from the active operating point and never passes a wake
window, went from 46.0 to 37.4, which is the machine's own speed, so about 30 of the 41 CPU-minutes
saved come from the idle wake window. The codes testbench keeps its 0.2 ns step limit through the
idle part and saves least. The phase testbench now runs three clock duties. The group's
power-down testbench took 2.5, 2.5 and 6.0 CPU-minutes against 1.5, 1.2 and 1.1 in the run of
38c738a, a rise that was not traced. The CI run of commit e363f3e, later and with only documents
changed, read the same figures in 950 s and 113.2 CPU-minutes (96.4, 3.3 and 13.5) on the same
quiet machine, so the machine's own speed still moves the figure by about a quarter. The
near-field mode's testbench and the extracted front end will add to every whole-channel run, and
the ceiling of 160 CPU-minutes leaves them about 45 to 70.
