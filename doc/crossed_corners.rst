Crossed corners
===============

The locked corners move process, supply, temperature and the passives together: tt, ss_cold
(slow, 1.7 V, -10 C, resistors and capacitors high) and ff_hot (fast, 1.9 V, 85 C, low). The
specification's ranges also allow corners where these pull against each other. We run seven of
them outside CI from sweeps/crossed.toml, which includes signoff/kutbeam.toml and adds the
corners, so every testbench and row is the one that CI runs.

============  =======  ======  =====  ========  ==============================================
corner        process  supply  temp   passives  why
============  =======  ======  =====  ========  ==============================================
sf_cold       sf       1.7 V   -10 C  high      headroom of the NMOS write switches and latches
ff_cold       ff       1.9 V   -10 C  high      the largest gain (fast devices, high RL)
ff_hot_1v7    ff       1.7 V   85 C   low       fast and hot at low supply
ss_hot_1v7    ss       1.7 V   85 C   low       the least gm and RL, so the least gain
ss_hot_1v9    ss       1.9 V   85 C   low       the same at high supply
fs_hot_1v7    fs       1.7 V   85 C   low       slow PMOS in the LNA against fast switches
fs_hot_1v9    fs       1.9 V   85 C   low       the same at high supply
============  =======  ======  =====  ========  ==============================================

The ss corner at -10 C and 1.7 V with passives high is the locked ss_cold, so it is not repeated.

Results
-------

``make crossed`` ran every testbench once at each crossing on 2026-12-20, with delay_core
simulated from its extraction as in CI, and the pedestal testbench with 10 mismatch samples at
each (the row takes 30 at the locked corners). Nothing failed, and every row of the specification
held at every crossing. An earlier run of the same day, on the core's schematic, also held every
row.

The table gives each row's figure at each crossing, its limit and the least margin to it over
the seven crossings, as ``sweeps/figures.py`` printed them from the run's folders. The units are
those of the rows (dB, uVrms, ns, mV, mV, uW, uA, ns, ns and dBc). The pedestal column is the
mean plus 3 sigma of 10 samples. active_power and function_tt are rows of the typical corner
alone and are shown for reference.

.. code-block:: text

   ============  ============  =========  ==========  ========  =======  ============  ==========  ===========  ==========  ======
   corner        gain_6mhz     lna_noise  delay_step  pedestal  wake     active_power  pd_current  function_tt  function    hd2
   ============  ============  =========  ==========  ========  =======  ============  ==========  ===========  ==========  ======
   sf_cold       21.7          7.958      0.2711      0.5172    0.06956  273.1         0.09566     160.1        160.1       -44.49
   ff_cold       22.02         7.838      0.2225      0.5509    0.07176  317.4         0.006756    160.1        160.1       -44.76
   ff_hot_1v7    17.89         10.76      0.2866      0.1885    0.06046  282.2         0.06334     160          160         -44.49
   ss_hot_1v7    17.63         10.86      0.3141      0.2833    0.07285  279.8         0.02715     160          160         -44.98
   ss_hot_1v9    17.78         10.79      0.3183      0.336     0.06658  321           0.01436     160          160         -44.78
   fs_hot_1v7    17.75         10.81      0.2688      0.2269    0.066    281.3         0.07469     160          160         -45.54
   fs_hot_1v9    17.88         10.73      0.2625      0.2319    0.06215  322.7         0.08565     160.1        160.1       -45.24
   limit         16.5 to 23.5  14         2           4         1        600           2           158 to 162   158 to 162  -35
   least margin  1.126         3.139      1.682       3.449     0.9272   277.3         1.904       1.916        1.916       9.492
   ============  ============  =========  ==========  ========  =======  ============  ==========  ===========  ==========  ======

The tightest figure is now the least gain, 17.63 dB at ss_hot_1v7 against the 16.5 dB minimum
(1.13 dB of margin), below ff_hot's 18.05 dB. The extracted core's bus costs about 0.7 dB of
gain everywhere, so the largest gain, at ff_cold, fell from 22.62 dB on the core's schematic to
22.02 dB, 1.48 dB inside the maximum. Noise is worst hot, 10.86 uVrms at ss_hot_1v7, against
10.69 uVrms at ff_hot. The pedestal spread is largest at ff_cold and sf_cold, 0.55 and 0.52 mV
with 10 samples.

The model
---------

The model's testbench came later and was run alone at the seven crossings
(``signoff sim sweeps/crossed.toml model``, 2026-12-20, now part of ``make crossed``). Its
agreement row and the gate network row held everywhere, and the stretch row channel_noise was
missed everywhere, as at the locked corners (design notes, "Channel noise: three attempts").

.. code-block:: text

   ============  ===========  =============  ==========
   corner        model_noise  channel_noise  gate_noise
   ============  ===========  =============  ==========
   sf_cold       0.3998       21.46          1.338
   ff_cold       0.3986       20.53          1.298
   ff_hot_1v7    0.3138       35.09          2.512
   ss_hot_1v7    0.304        36.16          2.621
   ss_hot_1v9    0.2961       35.5           2.604
   fs_hot_1v7    0.3126       35.69          2.566
   fs_hot_1v9    0.3049       36.06          2.548
   limit         1.0          20             30
   least margin  0.6002       -16.16         27.38
   ============  ===========  =============  ==========

The units are dB, uVrms and uV^2.

Figures that no row judges
--------------------------

The same run printed these as well. The 5 mV tone's HD2 is just above -35 dBc at ff_cold
(-34.79 dBc). The stretch row judges the 2 mV tone. The old-sample echo is 0.23 to 0.27%, as at
the locked corners with the extracted core. The single-ended bus still moves by up to 0.15 mV a
microsecond at the end of the wake record, while the differential output that the wake row
judges moves by at most 0.014 mV.

============  ========  ===========  ==============  ==============================
corner        echo_pct  hd2_5mv_dbc  compression_db  busp_drift_mv, busn_drift_mv
============  ========  ===========  ==============  ==============================
sf_cold       0.256     -35.32       0.004525        0.03216, 0.03016
ff_cold       0.2394    -34.79       0.002695        -0.1, -0.1008
ff_hot_1v7    0.2699    -36.59       -0.0103         -0.04415, -0.04787
ss_hot_1v7    0.2297    -36.63       -0.0004534      0.0003807, -0.01322
ss_hot_1v9    0.2494    -36.74       -0.004574       -0.03036, -0.03753
fs_hot_1v7    0.2465    -36.26       -0.004917       -0.1375, -0.1452
fs_hot_1v9    0.2435    -36.78       -0.006025       0.0221, 0.01751
============  ========  ===========  ==============  ==============================

The kept design of the channel-noise work
-----------------------------------------

The held read, the 200 fF band limit on the LNA outputs, the filtered LNA supply and the stronger
equalize drive came after the run above. ``make crossed-short`` reran the three shortest
testbenches (lna_noise, model and channel) at the seven crossings on commit 928d8a7
(2026-12-20), and every row that they judge held. The other testbenches were not rerun there,
and the table above still gives their figures on the earlier design.

.. code-block:: text

   ============  ============  =========  ===========  ===========  =============  ==========  ================
   corner        gain_6mhz     lna_noise  function     model_noise  channel_noise  gate_noise  supply_rejection
   ============  ============  =========  ===========  ===========  =============  ==========  ================
   sf_cold       21.14         8.071      160          0.3515       21.25          1.355       38.88
   ff_cold       21.47         7.963      160          0.3431       20.57          1.315       39.01
   ff_hot_1v7    17.56         10.91      160          0.259        35.18          2.539       37.09
   ss_hot_1v7    17.29         11         159.9        0.2502       35.62          2.647       36.87
   ss_hot_1v9    17.43         10.94      159.9        0.2413       35.19          2.634       36.92
   fs_hot_1v7    17.41         10.94      160          0.2558       35.16          2.59        36.98
   fs_hot_1v9    17.55         10.89      160          0.2475       34.68          2.577       37.03
   limit         16.5 to 23.5  14         158 to 162   1.0          20             30          30
   least margin  0.7867        3.002      1.917        0.6485       -15.62         27.35       6.873
   ============  ============  =========  ===========  ===========  =============  ==========  ================

The least gain is now 17.29 dB at ss_hot_1v7 (0.79 dB of margin), 0.34 dB below the earlier
design, from the band limit and the filtered supply. channel_noise is the worse code, code 7,
and misses everywhere. At codes 0 to 6 the model gives 11.7 to 18.9 uVrms, inside 20 at every
crossing:

.. code-block:: text

   ============  ===================  ===========  ================
   corner        codes 0 to 6, uVrms  code 7       LNA folded part
   ============  ===================  ===========  ================
   sf_cold       11.83                21.25        11.44
   ff_cold       11.74                20.57        11.38
   ff_hot_1v7    18.68                35.18        17.53
   ss_hot_1v7    18.79                35.62        17.56
   ss_hot_1v9    18.73                35.19        17.53
   fs_hot_1v7    18.9                 35.16        17.7
   fs_hot_1v9    18.8                 34.68        17.63
   ============  ===================  ===========  ================

The read select latch and the group's sequencer
-----------------------------------------------

The phase driver's read select latch and the falling-edge selects came next. ``make
crossed-short``, which now runs the phase testbench too, reran lna_noise, the model, the channel
and the phase testbench at the seven crossings on commit c121deb (2026-12-20). Every row of the
specification that these testbenches judge held, and the figures of the table above moved by
at most 0.01: the least gain is 17.28 dB at ss_hot_1v7, the code 3 delay 159.9 to 160.0 ns and
model_noise at most 0.35 dB. The old and the new cell's reads never overlapped.

The select latches' closings reach further than at the locked corners:

.. code-block:: text

   ============  =================  =================
   corner        read select latch  write select latch
                 closes, ns         closes, ns
   ============  =================  =================
   sf_cold       4.550              9.601
   ff_cold       2.868              5.973
   ff_hot_1v7    3.987              8.418
   ss_hot_1v7    5.427              11.45
   ss_hot_1v9    4.390              9.147
   fs_hot_1v7    4.475              9.446
   fs_hot_1v9    3.672              7.665
   ============  =================  =================

This run judged them against the sequencers' first bounds, 3.0 to 5.5 ns and 6.5 to 11 ns, set
from the locked corners alone, and missed both at ff_cold and the write bound at ss_hot_1v7. Both
SDCs and the rows ``read_latch_window`` and ``write_latch_window`` then took 2.7 to 5.8 ns and 5.8
to 12 ns, which held every crossing with at least 0.17 ns to spare. The selects still had about
half a period to spare on either side. The write select latch has since moved into the read
select's window (below).


The review repairs: the select window and the idle wake window
--------------------------------------------------------------

The write select latch then moved into the read select's window, and the slots now wait out the
wake window after a PD release. ``make crossed-short`` reran lna_noise, the model, the channel and
the phase testbench at the seven crossings on commit c40663b (2026-12-21, the circuits of the CI
run of commit 39493c1), and every row of the specification that they judge held, as did every
row of the project's own but the stretch row channel_noise. The phase testbench now runs its
select pattern with the clock high for 20, 10 and 30 ns, and it found no slot at any crossing in
which a wrong cell was written or read.

.. code-block:: text

   ============  =========  =========  ========  ===========  ===============  ============  ================
   corner        gain_6mhz  lna_noise  function  model_noise  channel_noise    select latch  supply_rejection
                                                              (code 7)         closes, ns
   ============  =========  =========  ========  ===========  ===============  ============  ================
   sf_cold       21.25      8.017      160       0.339        20.95            4.657         38.87
   ff_cold       21.5       7.947      160       0.3398       20.48            2.94          39
   ff_hot_1v7    17.58      10.89      160       0.2577       35.14            4.085         37.09
   ss_hot_1v7    17.32      10.97      159.9     0.2474       35.53            5.551         36.87
   ss_hot_1v9    17.42      10.94      159.9     0.2429       35.34            4.49          36.92
   fs_hot_1v7    17.44      10.92      159.9     0.2539       35.1             4.58          36.98
   fs_hot_1v9    17.53      10.9       160       0.2496       34.8             3.757         37.03
   limit         16.5-23.5  14         158-162   1.0          20 (stretch)     2.7 to 5.8    30
   ============  =========  =========  ========  ===========  ===============  ============  ================

Both select latches now close together, 2.94 to 5.55 ns after the edge, which the sequencers'
SDCs take as 2.7 to 5.8 ns for every select, so the tightest crossing keeps 0.24 ns on either
side. The least gain is 17.32 dB at ss_hot_1v7, 0.04 dB above the run on commit c121deb. An
earlier run of the same command on commit d3b18a8, with the zeroed-load read that was later
withdrawn (the design notes, "Gain with channels muted: three attempts"), read the same gains
and latch closings to within 0.02 dB and 0.02 ns.
