Group corners
=============

A nine-channel transient costs about 500 CPU-s per simulated microsecond while the delay lines
run, and the beamforming testbench 21 to 27 CPU-minutes a corner. With it at tt, CI measured
158.0 and 167.4 CPU-minutes in two runs against its 160, so ``make group-corners`` runs the
group's beamforming and misaligned testbenches at the three locked corners from
sweeps/group_corners.toml, which holds their rows. Each run is recorded here, failures too.

Runs
----

The testbench with the lone echo's reads from slot 17 (commit 38c738a) was run at all three
corners with ``signoff sim sweeps/group_corners.toml beamform --corner tt,ss_cold,ff_hot`` on
2026-12-21, the command that ``make group-corners`` now runs. Later commits change no circuit
or group testbench, and the CI run of commit 38c738a read the same figures at tt.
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
