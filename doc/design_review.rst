Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification
and the plan. They worked concrete cases through it and reported only faults they could show.
Each fault below was fixed in the plan before design work began. The last column names the
testbench, test or timed run that now exercises the failing case, so a regression shows up there.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At ss_cold BIAS drifts to within 0.15 V of VDD in power-down and must fall 0.35 to 0.55 V
       on about 24 pF after release. With a 1.6 us wake window the gates were still millivolts off,
       so the output at 5 us missed the 1 mV limit.
     - high
     - WAKE_CYCLES = 100 (4 us), 10 uA diode current, replica gate capacitor equal to Cp + Cs.
     - ``wake`` bench at every corner, starting from the power-down operating point with CLK
       running (row ``wake``).
   * - R2
     - PD reached the sequencer only through its synchroniser. At t = 0 with PD high every flop was
       unknown, a clock stopped in power-down hid PD, and a PD pulse shorter than a clock period
       was missed, so no wake pulse followed release.
     - high
     - PD resets every sequencer flop asynchronously and is released through two synchroniser
       flops.
     - ``seq_bench`` (rows ``seq_bench_failures`` and ``seq_reset_unknowns``), the Icarus
       testbench ``benches/sequencer_tb.sv``: no unknown output from t = 0 with PD high, clock
       stopped through power-down, a 10 ns PD pulse between edges.
   * - R3
     - With CLK running in power-down the phase driver's clock buffer and delay chain kept
       switching, 4 to 7 uA at ff_hot against 2 uA.
     - high
     - NAND(CLK, RUN) is the phase driver's first gate, and PD clears RUN directly.
     - ``power`` bench, ``pd_ua`` at every corner with CLK running (row ``pd_current``).
   * - R4
     - ``.noise`` refers input noise to the transducer's inner source. The gain from that source to
       IN is 0.41 to 0.59 in band, so the same LNA read 15 to 20 uVrms instead of 8 to 11.
     - high
     - The noise figure divides the output noise by the squared gain from the IN pin, taken by
       ``.ac`` at the same operating point.
     - ``lna_noise`` bench (row ``lna_noise``), and ``test_noise_referred_to_in_pin``, a
       known-answer test of the measurement code in which the source-referred figure is twice
       the IN-referred one.
   * - R5
     - The sequencer gave an active-high wake signal into PMOS switches. The switches were off
       while waking and on in operation, costing 1.2 to 2.2 dB of gain and 7.5 to 9 uVrms of
       noise while every row still passed.
     - medium
     - The sequencer drives active-low ``wake_n``, and the noise bench holds WAKE_N high.
     - ``lna_noise`` bench with WAKE_N high, and the wake_n polarity case of ``seq_bench``. A
       switch wired closed in operation is the planted fault ``wake_switch_polarity``, which the
       model's ``gate_noise`` row catches at every corner.
   * - R6
     - The CPU budget assumed 1 us whole-channel runs. Every whole-channel run starts from a PD
       release and lasts at least 5 us, so the pedestal runs alone took 48 to 88 minutes of CI.
     - high for CI
     - The pedestal bench drives the phase driver's selects from bench sources and starts from
       the active operating point (about 0.6 us a run).
     - The CI run, timed by ``.ci/run`` (it prints its wall time).
   * - R7
     - The gain and noise budgets used different gm values, and the read loss ignored the
       capacitor corner, so the gain window closed with only 0.6 to 0.9 dB to spare.
     - medium
     - One gm (0.8 mS at ff_hot), RL about 12.9 kOhm, read loss per corner.
     - ``channel`` bench, ``gain_db`` at every corner (row ``gain_6mhz``).
   * - R8
     - Headroom was checked at the common mode. The replica carries no signal, so OUTP takes the
       whole swing, and at ss_cold an NMOS write switch lost its overdrive at the top of it.
     - medium
     - A stated input range of +-5 mV peak, low-threshold write switches, headroom checked at the
       top of the swing.
     - ``hd2`` bench, whose 5 mV tone prints ``compression_db`` at every corner (ss_cold included).
   * - R9
     - With the switch resistance and eight switch junctions on the write bus, the residue of the
       old sample at ss_cold was about 0.9% against a 0.5% target.
     - medium
     - A 1% residue target at ss_cold, counted in the gain budget.
     - ``codes`` bench, which prints the old-sample echo ``echo_pct``, and ``channel`` gain at
       ss_cold.

Review of the first working channel and of the core floorplan
--------------------------------------------------------------

The first working channel was then read as netlists and run at its three corners and at five
crossed corners (W rows). The core floorplan and the order of the remaining work went to one
reviewer with the specification, the plan and the circuits, who worked by reading and arithmetic
(L rows). The drawn core followed the L rows, and for L3 to L5 the last column names the signoff
runs of 2026-12-20 (``make signoff``) that show them on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The wake row took its settled value from the last 0.64 us of a 6.8 us record, while the
       gate network's time constant (Rb times the input capacitance) is about 6 us. After the
       5 us mark the single-ended bus scattered by about 0.5 mV, with outliers to 2 mV at ff_hot.
     - low
     - The wake bench prints the drift of the differential and of each bus side over the last
       microsecond of its record. ``make wake-long`` runs the same bench to 31 us at each locked
       corner and prints how far the row's settled value lies from the value 30 us after
       release. The CI bench keeps its length.
     - ``wake`` bench (``drift_mv``, ``busp_drift_mv``, ``busn_drift_mv``), and the long run
       recorded in the design notes (W1 long wake run).
   * - W2
     - The hd2 testbench said its first tone started after the wake window. It started at
       3.4 us, and wake_n rises at 4.26 us.
     - low
     - The tones now start at 4.3 us, after wake_n rises, and the fits skip the ramp and five
       ring-up time constants of the transducer (0.8 us) instead of 1.0 us.
     - ``hd2`` bench (stretch row ``hd2``).
   * - W3
     - The power rows leave out the 10 uA reference branch, which flows in power-down too
       (18 uW at 1.8 V).
     - medium
     - The power bench prints the reference supply's power while active and its current in
       power-down (``ref_active_uw``, ``ref_pd_ua``), and the README says what each row counts.
     - ``power`` bench, and ``test_power_windows``.
   * - W4
     - A one-square resistor joined the LNA's ILNA pin to BIAS and did nothing else.
     - low
     - The LNA has no ILNA pin. The bias mirror's LNA output drives BIAS directly in the
       channel top and the noise bench.
     - Netlist read of the LNA and the channel top, and every channel bench of the signoff run.
   * - W5
     - The phase driver wrote out one cell's gate drivers eight times, about 130 lines of
       copies.
     - low
     - ``phase_slice`` holds one cell's write latch, write gate and read gate, and the phase
       driver instances it eight times.
     - Every channel bench of the signoff run, and the pedestal mismatch run, which draws each
       slice's devices separately.
   * - L1
     - Crossed corners in signoff/ would run in CI (3 + 7 corners of every bench, about 330 to
       620 CPU-minutes), a 30 us wake record would add 45 to 86, and a fault on the pedestal row
       would rerun 90 samples.
     - high
     - The crossings live in sweeps/crossed.toml behind ``make crossed``, the long wake run in
       sweeps/wake_long.toml behind ``make wake-long``. The planted circuit fault aims at the
       lna_noise row, about 3 s a corner. The design notes hold a CPU table with a ceiling.
     - ``.ci/run``, which prints its wall time and signoff's CPU time, and the CPU table in the
       design notes.
   * - L2
     - The drawn core on top of the crossed corners and the W repairs was more work and run time
       than one step of the schedule holds.
     - high (schedule)
     - Crossed corners and repairs first, the drawn core after them.
     - The schedule. No run applies.
   * - L3
     - A full common centroid of all sixteen capacitors needs 80 to 150 um straps across the
       array, about 3% coupling to each neighbour and 1.3 ns of the 2 ns step budget, to remove
       about 23 uV of pedestal against 1.2 mV from the switches.
     - medium
     - Each cell is one column of four 125 fF units ordered P N N P, write switches above and
       read switches below, VSS between columns, a ring of dummies.
     - ``delay_step`` on the extracted core: 0.27 to 0.34 ns at the three corners, against 0.14 to
       0.23 ns on the schematic. The largest coupling between hold nodes of neighbouring cells
       is 0.54 fF, 0.2% of a node (extracted netlist of delay_core).
   * - L4
     - A dummy left off or a cell drawn from another cell's units can't be caught by any check
       here.
     - medium
     - The layout fault will be a missing via on one unit or a strap to the wrong net (LVS), or a
       missing shield (the core's own held-pedestal row).
     - The missing shield is planted (``missing_bus_shield`` in signoff/delay_core.toml). The
       core's row ``held_spread`` read 55 to 56 mV against 0.5 mV with it, at every corner.
   * - L5
     - An adjacent BUSP/BUSN pair counts its mutual capacitance twice in a charge-sharing read,
       about 52 fF a side against 45, which takes the gain at ff_hot from 18.8 to 17.6 dB.
     - medium
     - A VSS line between the nets of each pair, a budget of Cground + 2 Cmutual + devices of at
       most 45 fF a side, extracted totals printed, and the top's wire estimates kept for wiring
       between blocks.
     - Row ``read_bus`` of delay_core, 30.3 to 31.3 fF a side in the core against its 32 fF share
       (with the V/I input, 3.0 fF at tt, and the route estimate of 10 fF, about 44 fF), and
       ``gain_6mhz`` on the extracted core, 18.05 dB at ff_hot against 16.5.

Review of the signed-off channel
--------------------------------

The channel that first ended in SIGNOFF PASS was read as netlists and run at its three corners by
one reviewer who had no part in it (S rows). Every binding row held. S2 and S5 concern the
nine-channel group as much as the channel, and they were taken up with the group's sequencer.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - At 6 MHz the transducer looks like Rs in parallel with Cp, while the replica gate saw a
       bare 11.55 pF, so VDD ripple reached OUTP - OUTN at +0.6 to +4.2 dB, about -18.8 dB
       referred to IN. 1 mV of in-band ripple read as about 115 uV at IN.
     - medium
     - The two LNA halves run from VDDL, filtered from VDD by 1.7 kOhm and 165 pF of NMOS gate,
       and the gates sit one matched resistor drop below the bias diode. No replica network
       can match the transducer's real part without adding its noise (design notes, "Supply
       rejection of the LNA").
     - ``lna_noise`` testbench, ``psrr_db`` at every corner, held by the project's row
       ``supply_rejection`` (at least 30 dB). The datasheet gives the VDD ripple that reads as
       1 uVrms at IN.
   * - S2
     - A code increase at a wrap re-read cells that had already been read and not rewritten,
       so the bus repeated samples 320 ns old for up to 280 ns.
     - medium
     - A fresh bit per cell and channel in the slot core that the channel and the group share.
       The write sets it, the read clears it, and a cell is read only while it is set, so a
       code increase from k to k' leaves the channel silent for k' - k slots.
     - Channel sequencer testbench: code 0 to 7 and 7 to 0 at a wrap, every pair of codes, and
       a monitor of cells read twice without a write. Group sequencer testbench: code increase
       and decrease on every channel. Planted fault ``group_fresh_bit`` (a read that never
       clears its bit), caught by the group's testbench (``group_seq_failures``).
   * - S3
     - Every row stopped at the bus sampled before the edge, while the next stage integrates
       the V/I converter's current, which follows the whole bus waveform and leaks into the
       testbench's 30 kOhm and 1 pF.
     - medium
     - The channel testbench prints the charge per slot against IN, its equivalent
       transconductance, its one-slot leakage and the converter's Gm. Into a virtual ground
       the converter leaks more than into the testbench load, and the datasheet gives the
       load that an integrator must present.
     - ``channel`` testbench at every corner (``charge_fc_per_mv``, ``charge_gm_us``,
       ``leakage_pct``, ``vi_gm_us``), design notes "Output charge per slot".
   * - S4
     - EQ reached only 1.60 V on 1.7 V at ss_cold through the weak series PMOS of its NOR gate,
       so the bus kept about 2% of the previous sample when the read opened.
     - medium
     - Wider PMOS in the equalize gate and a wider NMOS on its S2 input, so EQ reaches the
       rail at every corner and ends sooner. The held read keeps the old cell on the bus until
       just before EQ rises.
     - ``codes`` testbench at every corner: ``equalize_residue_pct`` and
       ``echo_one_slot_pct``, the residue's share passed on by the next read.
   * - S5
     - The datasheet's phase windows and the flow's select budget were the plan's. At ff_hot
       the read phase opened 3.03 ns after the edge against a select budget of 3 ns.
     - low
     - The phase driver latches its read select (G4). The selects now leave the sequencer on
       the falling edge half a period ahead of their slot, and both SDCs take the latch windows
       simulated at each corner with margin, so a select has about half a period to spare on
       either side.
     - ``phase`` testbench at every corner, which prints the windows and the select latches'
       closing, with the project's rows ``read_latch_window`` and ``write_latch_window`` that
       keep them inside the SDCs' values; ``seq_flow`` and ``group_flow`` slack.

Review of the nine-channel group plan
-------------------------------------

The plan's section on the nine-channel group went to one reviewer who had no part in it, with
the specification, the plan, the earlier findings and the channel as built, who worked by
reading and arithmetic (G rows). The plan carried each fix before the group's work began. The
group's sequencer and its analog top are both built, and each row names the run that now covers
it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - A nine-channel transient costs far more than nine channels' time. Three channels took
       about 240 CPU-s per simulated us against 33 for one, so a run through a PD release, the
       4 us wake and a burst would cost 74 to 180 CPU-minutes a corner.
     - high
     - The group's testbenches start from the active operating point after RST_N, with no PD
       release. The slots idle until the first code load after RST_N, so the codes shift in
       while the phase drivers stand still, and then one burst runs.
     - The group sequencer testbench checks that the slots idle until the first load after
       RST_N. One nine-channel run at tt was timed before any group row was set (1405 CPU-s
       for a 2.72 us record, about 500 CPU-s per running microsecond and 100 idle), and the
       design notes give the CPU table of the group's testbenches. The beamforming testbench
       runs at every corner behind ``make group-corners``, with the misaligned testbench,
       because with it at tt CI measured 167.4 CPU-minutes against its 160.
   * - G2
     - PD cleared the codes, a chain of 225 groups took 243 us to reload, a SHIFT edge between
       LOAD and the wrap moved every code, and SDO's rising-edge hop had less clock-to-Q than
       the 0.5 ns of skew allowed to a next group.
     - high
     - RST_N clears every flop, PD keeps the shift, holding and code registers and lets the
       chain shift, the code register takes the holding register at the next wrap, SDO leaves
       through a lock-up latch open while CLK is low, and the array loads in parallel chains.
     - Group sequencer testbench: codes kept through PD, shifting and a load during PD, loads
       between wraps while shifting goes on, a SHIFT edge between LOAD and the wrap, and the
       SDO chain of two groups with their clocks 0.5 ns apart either way. ``group_flow`` times
       SDO into a next group whose clock lags by up to 0.5 ns.
   * - G3
     - The summing bus's kT/C used the wrong formula: the bus keeps kT(1/Cbus - 1/(9C + Cbus))
       when the reads open, about 90 uV a side at tt, not kT/(9C + Cbus).
     - medium
     - The corrected formula in the plan's budget and in the model's group term.
     - The model testbench prints the group's noise beside the channel's at every corner, with
       the summing bus's term at each read kind, from the group top's route and the V/I
       converter's measured input. With the plan's values (C = 250 fF, Cbus = 530 fF) the
       corrected formula gives 79.6 uV a side at 27 C and 88.7 uV at 85 C; the plan's
       "about 90 uV at tt" is close to kT/Cbus alone. In the CI run of commit 38c738a the
       summing bus of 514 to 522 fF kept 77 to 89 uV a side, and the group read 6.2, 7.8 and
       10.4 uVrms at IN at ss_cold, tt and ff_hot at code 7, against the channel's 20.9 to
       34.9.
   * - G4
     - With the read select unlatched, a phase driver whose CLK leads by 0.5 ns opened its read
       phase before a late select had settled and read the previous slot's cell.
     - medium
     - The phase driver latches its read select from just after the edge until its read phase
       opens, and keeps the latch open while RUN is low. The selects leave the sequencer on
       the falling edge half a period ahead, so they settle long before any latch opens.
     - ``phase`` testbench at every corner (latch windows, a select that arrives late after
       the edge and one that arrives early, with no overlap of the old and the new cell's read);
       the channel's rows at every corner; ``group_flow`` with the selects against the latch
       windows and 0.5 ns of skew; the beamforming testbench at ff_hot (``make
       group-corners``, summed delay 0.06 ns off 320 ns).
   * - G5
     - channel_core had no IVI port, so the group's V/I converter had no tail current.
     - low
     - IVI on channel_core, the group's V/I converter taking channel 1's.
     - The beamforming testbench, whose summing bus is read by the one converter on channel
       1's IVI, at every corner by ``make group-corners`` (aligned gain 17.22 to 20.56 dB,
       doc/group_corners.rst); the group's power-down testbench in CI; the channel's rows on
       kutbeam_analog, now channel_core plus vi_converter, with the same figures as before the
       split at tt.

Review of the near-field mode and floorplan plan
------------------------------------------------

The plan's near-field mode (an LNA bypass for echoes up to 100 mVrms) and the channel's
floorplan with its drawn blocks went to one reviewer who had no part in them, with the
specification, the plan, the earlier findings and the channel as built, who worked by reading,
hand calculation and one scratch deck (N rows). The plan carries each fix. Neither the mode nor
the drawn front end is built yet, so no test covers these rows today. Each names the test or run
that the plan asks of that work, and signoff/pending lists both parts as not built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - N1
     - In near-field mode the cells' charge moved both LNA gates for microseconds. IN has no DC
       path through the transducer, so the first near-field writes at ss_cold pulled IN and the
       replica gate about 39 mV toward the cells' level, which only Rb restores (6 to 9 us).
       The LNA's gain after a return was low for 17 to 25 us.
     - high
     - Gate switches open in near field, so the LNA's gates hold their bias through Rb, and
       clamps tie IN and the replica capacitor to BIAS during the mode.
     - Not built yet: the mode's nf_return row at every corner after a 2 us window, and a
       13 us window once behind ``make nf-long``, recorded.
   * - N2
     - Near-field HD2 failed the plan's own row: -28.2, -27.6 and -30.5 dBc at tt, ss_cold and
       ff_hot against -35, because the LNA's gate capacitance swings with a 100 mV echo on the
       2.5 kOhm source.
     - high
     - The gate switches above take the LNA's gate off IN in near field; nf_hd2 is driven at
       141 mV peak.
     - Not built yet: nf_hd2 at every corner on transistors.
   * - N3
     - The floorplan counted the group sequencer's cells, not its routed block: 18,002 um2 of
       cells sit in a 40,006 um2 core, about 4,450 um2 an element, so the blocks were 24% over
       the channel's 35,500 um2.
     - medium
     - The budget takes the routed footprint, with halving the supply filter's decap as the
       main lever and a denser sequencer floorplan as the flow's.
     - Not built yet: the channel floorplan's area table, with the drawn front end.
   * - N4
     - Halving the decap doubles the diode's matching resistor, so the bias line drops about
       0.17 V, to about 0.27 V at ss_cold, where the bias mirror's output keeps only 30 to 60 mV
       above its saturation voltage and sets gain_spread.
     - medium
     - A mirror output with a lower saturation voltage if the lever is taken, with gain_spread
       and wake rerun.
     - Not built yet: gain_spread and wake at ss_cold on the drawn front end.
   * - N5
     - The stated 80 dB input range did not follow from the plan's figures: its low end was the
       LNA's noise, not the sampled channel's, and no row drove the high end of 100 mVrms.
     - low
     - The range is stated from the channel's noise (74.6 to 78.5 dB at codes 0 to 6), and
       nf_hd2 is driven at 141 mV peak.
     - Not built yet: nf_hd2, and the input range in the README and datasheet with the mode.

Review of the channel and group as built
----------------------------------------

The channel with its held read, filtered LNA supply and latched read selects, and the
nine-channel group, were then read as netlists and run by one reviewer who had no part in them
(B rows). Two faults could be shown. B2 is repaired, and B1 is still open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - A muted channel raised every other channel's gain. The summing bus then averaged over
       8C + Cbus instead of 9C + Cbus, so one channel's gain rose by 0.82 to 0.86 dB with one
       channel muted and by about 3.9 dB with four, and the silent slots after a code increase
       did the same for those slots. Every group testbench read all nine channels.
     - high
     - Not repaired. Three attempts kept a muted or silent channel's pointer cell on the bus,
       emptied by the equalize, and each held the capacitance but let the muted channel's own
       sample through, because EQ and the 1 um read switch leave 13 to 80% of a cell's charge
       (design notes, "Gain with channels muted: three attempts"). A muted channel therefore
       still reads no cell. A switched empty pair in the drawn core, or a mute at the LNA's
       input with the near-field mode's gate switches, is the way on.
     - ``muted`` testbench at every corner (rows ``muted_one_shift`` and ``muted_four_shift``,
       missed and listed in signoff/pending: +0.82 to +0.85 dB and +3.87 to +4.08 dB); the
       beamforming testbench with channels 1, 3, 7 and 9 muted behind ``make group-corners``.
   * - B2
     - The clock's duty cycle mattered, although the datasheet allowed any. The selects leave on
       the falling edge, and the write select latch was open through the read phase, closing up
       to 10.18 ns (ss_cold) and 11.45 ns (ss_hot_1v7) after the rising edge, so a clock high for
       less than about 11.5 ns let it take the next slot's select: the channel read 200.1 ns at
       code 3 with a 20% duty clock at ss_cold.
     - medium
     - The write select latch shares the read select's window, from just after the rising edge
       to S3, which closes 2.95 to 5.57 ns after the edge at the locked and crossed corners.
       The sequencers' SDCs take 2.7 to 5.8 ns for every select. The datasheet states the clock
       high and low times that the phase testbench runs.
     - ``phase`` testbench at every corner with the clock high for 20, 10 and 30 ns (rows
       ``duty_50_wrong_slots``, ``duty_25_wrong_slots`` and ``duty_75_wrong_slots``, each 0),
       and ``write_latch_window`` at 2.7 to 5.8 ns; ``make crossed-short`` on commit c40663b
       ran it at the seven crossed corners, all 0. The same deck on the old phase driver counted
       7 wrong slots of 7 at 25% duty at ss_hot_1v7 and at 20% duty at ss_cold.

Changes to the plan from simulation
-----------------------------------

Simulation of the first circuits showed five places where the plan could not stand as written,
the review of the first working channel added a sixth (W4), the work on the channel's noise
and the review of the signed-off channel four more, the group's sequencer one, its analog
top two and the repairs of the channel and group as built one. Each change keeps every limit of
the specification, and the design notes give the failing run.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - plan
     - what simulation showed
     - change
   * - PMOS switches across Rb
     - BIAS settles 0.8 to 1.1 V below VDD, where a 1.8 V PMOS with its gate at 0 V barely
       conducts. At ss_cold IN was 0.25 V off BIAS when WAKE_N rose.
     - Transmission gates with a low-threshold NMOS half. wake_switch gains a VSS pin.
   * - 10 uA bias diode
     - The gates came within 5 uV of BIAS only 0.16 us before WAKE_N rose at ss_cold.
     - 20 uA diode, mirrored 2.5:1 into each 50 uA half.
   * - Bias line floating in power-down, drifting towards VDD
     - The LNA turned off only through weak inversion, still drawing 5.7 uA 1.8 us after PD
       at tt.
     - The bias mirror pulls the bias line to VDD while PD is high. The wake transient now
       starts from VDD, and the wake row still holds.
   * - Write switch sized for an LNA output at 0.72 V at ss_cold
     - The output sits near 0.80 V there, and a 1 um low-threshold switch left 3.3% of the old
       sample against 1%.
     - 3 um low-threshold write switches (0.42% residue with an ideal 12.9 kOhm source at
       ss_cold). The codes testbench then read an old-sample echo of 0.04% at ss_cold with the
       real LNA (signoff run of 2026-12-19).
   * - gm of 0.8 mS per half at ff_hot
     - The kit's PMOS reaches gm/Id of about 15 at ff_hot, so 50 uA gives 0.77 mS at most.
     - Kept at 0.77 mS, because the noise row holds at ff_hot (10.7 uVrms against 14 in the
       signoff run of 2026-12-19).
   * - Read switch open from the end of the read phase, the bus holding the sample alone
     - The bus (about 38 fF a side) keeps its own kT/C when the read switch opens, 22 uVrms
       referred to IN at tt, more than the LNA's folded noise (model testbench, 2026-12-20).
     - Held read: a read cell that is not written in the same slot keeps its switch closed until
       just after the next edge, so its hold capacitor stays on the bus. Code 7 still opens
       early, because its cell is rewritten in the same slot.
   * - LNA outputs loaded only by the write bus and the tracking cell
     - The output pole near 19 MHz lets the write sampling fold the LNA's noise from up to about
       30 MHz into the band, 15.5 uVrms at tt against 9.0 in band.
     - A 200 fF MIM capacitor on each output takes the pole to about 15 MHz for about 0.25 dB of
       gain.
   * - LNA halves on VDD
     - A VDD ripple reached the two gates through Cgs against different networks (the
       transducer's real part against the replica capacitor), about -18.8 dB referred to IN
       (review row S1).
     - The halves run from VDDL, filtered by 1.7 kOhm and 165 pF of NMOS gate, and the bias
       line sits one matched resistor drop below the diode.
   * - Equalize gate with minimum series PMOS
     - EQ reached only 1.60 V at ss_cold and left about 2% of the previous sample on the bus
       (review row S4).
     - Wider PMOS and a wider NMOS on the S2 input, so EQ reaches the rail at every corner.
   * - Selects on the rising edge, due within the read select latch's window
     - The routed group sequencer delivered its read selects 2.69 ns after the edge at the slow
       corner, against 2.56 ns from the latch's closing at ff_hot less 0.5 ns of skew and
       0.2 ns of setup (group flow run, 2026-12-20).
     - The selects leave on the falling edge half a period ahead of their slot, and the latches
       take them after the next edge, with about half a period to spare on either side.
   * - Channel-to-channel gain spread set by MIM matching and the LNA's gm RL
     - The LNA's bias current set it: the bias mirror at w=4 l=2 spread the 20 uA by about 2%,
       and one channel's gain spread with a sigma of 0.18 to 0.21 dB against 0.1 dB for
       +-0.3 dB at 3 sigma. The cell's share spread by 0.006 to 0.013 dB (spread testbench,
       ``signoff sim`` on commit 723d123).
     - The mirror's devices take 16 times the area at the same W/L (w=16 l=8). The same draws
       read 0.079 to 0.085 dB.
   * - Prototype II measured +-0.5 dB of channel-to-channel gain variation
     - The thesis gives both figures for prototype II. Its section 5.4.4 reads the measured
       variation as less than +-0.3 dB for every delay setting (Fig. 5.18), while the
       comparison table of section 5.4.5 and the requirement of section 5.4.1 give +-0.5 dB.
     - The spread row holds +-0.3 dB at 3 sigma, the tighter of the two.
   * - LNA ports VDD VSS IN OUTP OUTN ILNA GATE_REP BIAS
     - ILNA and BIAS were joined by a one-square resistor inside the LNA (review row W4).
     - The LNA has no ILNA pin. The bias mirror's ILNA output drives the BIAS net in the channel
       top.
   * - Slots start at the release edge after PD, two edges after PD falls
     - The delay line ran through the 4 us wake window, sampling the LNA while its bias settled
       and passing those samples to the summing node, with the phase driver switching every
       slot. Every whole-channel testbench passes through that window, and the running delay
       line made it their dearest part: the channel testbench took 208 CPU-s at tt, and 107 with
       the delay line idle there (``signoff sim``, 2026-12-21).
     - The slots start two edges after wake_n rises, so the delay line idles with RUN low
       through the wake window. The wake row still holds at every corner, now with the delay
       line's own start inside its 5 us.
