Group corners
=============

A nine-channel transient costs about 500 CPU-s per simulated microsecond while the delay lines
run, and the beamforming testbench 21 to 34 CPU-minutes a corner. With it at tt, CI measured
158.0 and 167.4 CPU-minutes in two runs against its 160, so ``make group-corners`` runs the
group's beamforming testbench, its case with channels muted and the misaligned testbench at the
three locked corners from sweeps/group_corners.toml, which holds their rows. The nine runs share
at most ``GROUP_JOBS`` cores (4 by default). Each run is recorded here, failures too.

The muted case (benches/beamform_muted.spice) loads the beamforming testbench's codes with the
edge channels 1, 3, 7 and 9 muted, an apodised sub-array. The lone echo stays on element 8, which
is read, and all nine elements receive the aligned echoes. The aligned sum over the lone channel's
share must then be five channels' worth, 13.98 dB, and the row group_muted_ratio allows 13.48 to
14.48 dB, the same 0.5 dB that group_coherent_gain allows about nine. ``sweeps/figures.py`` also
prints the lone channel's gain with four muted less its gain in the beamforming testbench, which
must stay within 0.3 dB. That difference is what a muted channel that leaves the summing bus's
load would move.

Runs
----

``make group-corners GROUP_JOBS=6`` on commit c40663b (the circuits of the CI run of commit
39493c1, with the write select in the select window, the delay line idle through the wake window
and muted channels off the summing bus) ran the nine runs on 2026-12-21 in about 45 minutes
beside a ``make crossed-short`` on two cores, 210.5 CPU-minutes in all. Every row held, the
muted case's ratio among them, because a muted channel now adds nothing to the sum and the
ratio does not see the bus's capacitance. The lone channel's gain with channels 1, 3, 7 and 9
muted read 4.0 dB over its gain with all nine read at every corner, which is the open fault of
the group's ``muted`` testbench (signoff/pending). ``sweeps/figures.py`` printed:

=======  ============  ============  ==============  =========  ===========  ==============  ==================  ===========
corner   aligned gain  summed delay  coherent        lone       misaligned   muted ratio     lone gain, muted    power a
         dB            error, ns     gain, dB        share, dB  gain, dB     dB              less nine read, dB  channel, uW
=======  ============  ============  ==============  =========  ===========  ==============  ==================  ===========
tt       19.09         0.064         19.07           0.011      2.98         13.98           4.009               254.4
ss_cold  20.55         0.126         18.98           1.570      3.52         13.98           4.000               235.3
ff_hot   17.22         0.062         19.06           -1.844     1.35         13.97           3.897               275.1
limit    16.5 to 23.5  at most 2     18.58 to 19.58             at most 6.5  13.48 to 14.48  within 0.3          at most 600
=======  ============  ============  ==============  =========  ===========  ==============  ==================  ===========

The CPU time of each run in CPU-minutes, from ``sweeps/cpu.py``, was:

===============  =======  =======  =======
testbench        tt       ss_cold  ff_hot
===============  =======  =======  =======
beamform         29.4     28.0     28.4
beamform_muted   28.9     28.1     28.3
misaligned       13.4     13.1     13.0
===============  =======  =======  =======

The run below, on the phase driver that emptied a muted channel's cell with the equalize, was
the first attempt at the muted fault. That phase driver has since been withdrawn (the design
notes, "Gain with channels muted: three attempts").

``make group-corners`` on commit e72eee8, with the phase driver that empties a muted or silent
channel's cell with the equalize (commit 39c7438), ran the nine runs on 2026-12-21 in 62.7
minutes, 229 CPU-minutes in all. The beamforming and misaligned testbenches held every row. The
muted case missed group_muted_ratio at all three corners, while the lone channel's gain held
within 0.03 dB of its gain with all nine read. The misaligned gain at ff_hot rose from -0.32 to
1.35 dB against the earlier design, still 5.15 dB inside its row. ``sweeps/figures.py`` printed:

=======  ============  ============  ==============  =========  ===========  ==============  ==================  ===========
corner   aligned gain  summed delay  coherent        lone       misaligned   muted ratio     lone gain, muted    power a
         dB            error, ns     gain, dB        share, dB  gain, dB     dB              less nine read, dB  channel, uW
=======  ============  ============  ==============  =========  ===========  ==============  ==================  ===========
tt       19.09         0.064         19.08           0.005      2.98         16.16           -0.008              256.4
ss_cold  20.56         0.126         18.99           1.554      3.52         18.32           -0.005              237.0
ff_hot   17.22         0.062         19.07           -1.850     1.35         14.95           -0.027              277.5
limit    16.5 to 23.5  at most 2     18.58 to 19.58             at most 6.5  13.48 to 14.48  within 0.3          at most 600
=======  ============  ============  ==============  =========  ===========  ==============  ==================  ===========

The CPU time of each run in CPU-minutes, from ``sweeps/cpu.py``, was:

===============  =======  =======  =======
testbench        tt       ss_cold  ff_hot
===============  =======  =======  =======
beamform         34.2     32.9     33.9
beamform_muted   28.8     28.7     28.0
misaligned       15.7     14.3     13.7
===============  =======  =======  =======

The muted channels keep the bus's capacitance, which is what the lone gain shows, but they are
not silent. A muted ratio of 16.16 dB is 6.4 channels' worth, so each of the four muted channels
still adds 0.36 of a read channel's share of its own echo, and 0.81 at ss_cold and 0.15 at
ff_hot. The gain testbench with channels muted in signoff/kutbeam_group.toml reads the same from
its own side: a muted cell's stale sample reaches the bus at -30.1, -22.5 and -38.3 dB against
about -20.6 dB for a read cell, because the equalize closes on the emptied cell for only about a
nanosecond and leaves about a quarter of its sample at tt. Its row muted_four_shift misses at tt
for the same reason and is listed as pending.

Before that run, the muted case was run alone at tt with ``signoff sim sweeps/group_corners.toml
beamform_muted --corner tt``, with the deck of commit e72eee8 before it was committed. The first
run was stopped by signoff's 30-minute time-out after 29.9 CPU-minutes and gave no figure, so the
group's benches now carry ``minutes``. The second read a muted ratio of 16.16 dB (missed) and a
lone share of -0.004 dB in 39.9 CPU-minutes, beside a CI run that loaded the machine.

On the design before the phase driver's change, the testbench with the lone echo's reads from
slot 17 (commit 38c738a) was run at all three corners with ``signoff sim
sweeps/group_corners.toml beamform --corner tt,ss_cold,ff_hot`` on 2026-12-21, the command that
``make group-corners`` then ran. The commits up to 39c7438 changed no circuit or group
testbench, and the CI run of commit 38c738a read the same figures at tt.
Every row held. The misaligned testbench, unchanged since, comes from ``make group-corners`` on
commit e9965e9 the same day. ``sweeps/figures.py`` printed:

=======  ============  ============  ==============  ==========  ===============  ==========
corner   aligned gain  summed delay  coherent gain   lone share  misaligned gain  power a
         dB            error, ns     dB              dB          dB               channel, uW
=======  ============  ============  ==============  ==========  ===============  ==========
tt       19.09         0.064         19.07           0.013       2.98             254.0
ss_cold  20.56         0.126         18.97           1.578       3.52             234.9
ff_hot   17.22         0.062         19.08           -1.866      -0.32            274.7
limit    16.5 to 23.5  at most 2     18.58 to 19.58                at most 6.5      at most 600
=======  ============  ============  ==============  ==========  ===============  ==========

The least margins are 0.72 dB on the aligned gain (ff_hot), 1.87 ns on the summed delay
(ss_cold), 0.39 dB on the coherent gain (ss_cold) and 2.98 dB on the misaligned gain
(ss_cold). The misaligned set reads 16.1 to 17.5 dB under the aligned gain, against 17.7 dB for
an ideal group.

Earlier runs, each on a testbench that was then changed (the design notes, "Nine-channel group
in transistors", give each cause):

=====================================  ========  ============  ==============  ==============
run, 2026-12-21                        corner    aligned gain  coherent gain   result
=====================================  ========  ============  ==============  ==============
lone echo in slots 1 to 8, ``signoff   tt        19.09         17.43           coherent gain
sim`` of sweeps/group_corners.toml     ss_cold   20.56         18.19           missed at tt
(deck before commit 9c43269)           ff_hot    17.22         18.66           and ss_cold
aligned set first, CI run of commit    tt        19.00         16.65           missed
f345baa
lone echo from slot 10, ``make         ss_cold   20.56         18.80           held
group-corners`` on commit e9965e9      ff_hot    17.22         19.08           held
the same deck, ``signoff sim`` at tt   tt        19.09         18.38           missed
=====================================  ========  ============  ==============  ==============

A first ``make group-corners`` on commit ee51693 read the misaligned gain at 3.52 dB (ss_cold)
and -0.32 dB (ff_hot); its beamforming runs were stopped when the testbench changed.
