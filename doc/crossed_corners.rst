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

``make crossed`` ran every testbench once at each crossing on 2026-12-20, and the pedestal
testbench with 10 mismatch samples at each (the row takes 30 at the locked corners). Nothing
failed, and every row of the specification held at every crossing. The power testbench was run
again the same day after its active window moved past the wake window (design notes, active power
taken before the bias had settled), with the same command and its own output folder, and its
figures replace those of the first run below.

The table gives each row's figure at each crossing, its limit and the least margin to it over
the seven crossings, as ``sweeps/figures.py`` printed them from the run's folders. The units are
those of the rows (dB, uVrms, ns, mV, mV, uW, uA, ns, ns and dBc). The pedestal column is the
mean plus 3 sigma of 10 samples. active_power and function_tt are rows of the typical corner
alone and are shown for reference.

.. code-block:: text

   ============  ============  =========  ==========  ========  ========  ============  ==========  ===========  ==========  ======
   corner        gain_6mhz     lna_noise  delay_step  pedestal  wake      active_power  pd_current  function_tt  function    hd2
   ============  ============  =========  ==========  ========  ========  ============  ==========  ===========  ==========  ======
   sf_cold       22.43         7.954      0.1495      0.8641    0.004168  270.7         0.09568     160.1        160.1       -42.15
   ff_cold       22.62         7.834      0.09982     0.6357    0.003188  314.4         0.00677     160.1        160.1       -45.94
   ff_hot_1v7    18.58         10.76      0.1525      0.3964    0.002055  279.8         0.06345     160.1        160.1       -44.41
   ss_hot_1v7    18.39         10.86      0.216       0.3876    0.01426   277.3         0.02717     160          160         -44.04
   ss_hot_1v9    18.54         10.78      0.1835      0.4238    0.006997  318           0.01438     160          160         -44.24
   fs_hot_1v7    18.51         10.8       0.2152      0.5068    0.007892  278.9         0.07501     160          160         -44.4
   fs_hot_1v9    18.6          10.73      0.2076      0.3457    0.001048  319.6         0.08597     160.1        160.1       -44.81
   limit         16.5 to 23.5  14         2           4         1         600           2           158 to 162   158 to 162  -35
   least margin  0.8765        3.142      1.784       3.136     0.9857    280.4         1.904       1.868        1.868       7.146
   ============  ============  =========  ==========  ========  ========  ============  ==========  ===========  ==========  ======

The tightest figure is the gain at ff_cold, 22.62 dB against the 23.5 dB maximum (0.88 dB of
margin), where fast devices meet high load resistors. The locked ss_cold gives 22.33 dB. The
least gain is 18.39 dB at ss_hot_1v7, close to ff_hot's 18.77 dB. Noise is worst hot, 10.86
uVrms at ss_hot_1v7, against 10.68 uVrms at ff_hot. The pedestal spread is largest at sf_cold,
0.86 mV with 10 samples, where the NMOS switches are slow and the PMOS fast.

Figures that no row judges
--------------------------

The same run printed these as well. The 5 mV tone's HD2 is just above -35 dBc at the cold
crossings, as at the locked ss_cold (-34.8 dBc). The stretch row judges the 2 mV tone. The
single-ended bus still moves by up to 0.48 mV a microsecond at the end of the wake record at
ff_cold, where the gate network is slowest, while the differential output that the wake row
judges moves by at most 0.01 mV.

============  ========  ===========  ==============  ==============================
corner        echo_pct  hd2_5mv_dbc  compression_db  busp_drift_mv, busn_drift_mv
============  ========  ===========  ==============  ==============================
sf_cold       0.06539   -34.65       -0.001976       0.2483, 0.2513
ff_cold       0.01256   -34.71       0.006227        -0.4839, -0.4816
ff_hot_1v7    0.07944   -35.89       0.01082         0.05215, 0.05069
ss_hot_1v7    0.004872  -36.08       0.0251          -0.07195, -0.08229
ss_hot_1v9    0.06178   -35.71       -0.03013        0.09042, 0.08715
fs_hot_1v7    0.00255   -36.05       -0.008413       0.05354, 0.04764
fs_hot_1v9    0.05394   -36.12       -0.009139       -0.01238, -0.01306
============  ========  ===========  ==============  ==============================
