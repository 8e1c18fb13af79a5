.. ----------------------------------------------------------------------
.. crossings_sky130.rst    Written by tools/crossings.py, not by hand
.. ----------------------------------------------------------------------

Sampler crossings, SKY130
=========================

1. Runs
-------

Each row bench of the sampler and its follower was run once on the extracted
netlists at 32 crossings of process, temperature, supply and passives,
without mismatch, by `python tools/crossings.py --kit sky130` on commit
27f701c. A crossing is named by its process, its temperature (cold -40 C,
hot 125 C), its supply and its passives. The droop row runs at 125 C at
every crossing, as it does at the locked corners.

2. Worst figures
----------------

The table below gives each row's worst figure over all crossings. The worst
figure of a row with two bounds is the one with the least margin to its
nearer bound.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Crossing
   * - track_bandwidth
     - >= 500
     - 513.8
     - ss_hot_low_passives_high
   * - small_signal_gain
     - >= -2.5
     - -1.5
     - ff_hot_low_passives_high
   * - gain_deviation
     - <= 0.3
     - 0.008112
     - fs_hot_low_passives_high
   * - hold_feedthrough
     - <= -50
     - -59.22
     - sf_cold_high_passives_low
   * - hold_droop
     - <= 0.5
     - 0.07817
     - sf_hot_low_passives_low
   * - supply_current
     - <= 300
     - 277.2
     - ff_hot_high_passives_high
   * - track_distortion
     - <= -40
     - -43.2
     - fs_hot_low_passives_high
   * - follower_gain
     - >= -2
     - -1.488
     - ff_hot_low_passives_high
   * - follower_bandwidth
     - >= 700
     - 905.5
     - ss_hot_low_passives_high
   * - hold_coupling
     - <= 0.37
     - 0.3094
     - ss_hot_low_passives_low
   * - rebuild_residual
     - <= 1
     - 0.3575
     - ff_hot_high_passives_low
   * - rebuild_gain
     - 0.97 to 1.03
     - 0.9371
     - ff_hot_high_passives_low

3. Misses
---------

The crossings below miss a row.

- rebuild_gain at ss_hot_high_passives_high: 0.9682 against 0.97 to 1.03
- rebuild_gain at ss_hot_high_passives_low: 0.9607 against 0.97 to 1.03
- rebuild_gain at ff_cold_high_passives_low: 0.9682 against 0.97 to 1.03
- rebuild_gain at ff_hot_low_passives_low: 0.9626 against 0.97 to 1.03
- rebuild_gain at ff_hot_low_passives_high: 0.9677 against 0.97 to 1.03
- rebuild_gain at ff_hot_high_passives_high: 0.9447 against 0.97 to 1.03
- rebuild_gain at ff_hot_high_passives_low: 0.9371 against 0.97 to 1.03
- rebuild_gain at sf_hot_high_passives_low: 0.9522 against 0.97 to 1.03
- rebuild_gain at sf_hot_high_passives_high: 0.9601 against 0.97 to 1.03
- rebuild_gain at fs_hot_high_passives_low: 0.9457 against 0.97 to 1.03
- rebuild_gain at fs_hot_high_passives_high: 0.9542 against 0.97 to 1.03

4. Figures at each crossing
---------------------------

The table below gives each row's worst figure over its bench's printed values at each crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - BW (MHz)
     - gain (dB)
     - spread (dB)
     - THD (dB)
     - FT (dB)
     - droop (mV)
     - supply (uA)
     - CC (fF)
     - F gain (dB)
     - F BW (MHz)
     - RB res (mV)
     - RB gain
   * - ff_cold_high_passives_high
     - 865.6
     - -1.424
     - 0.0022
     - -47.36
     - -62.42
     - 0.055
     - 274.1
     - 0.274
     - -1.419
     - 1407
     - 0.206
     - 0.9727
   * - ff_cold_high_passives_low
     - 1007.0
     - -1.414
     - 0.0014
     - -49.12
     - -59.47
     - 0.072
     - 273.8
     - 0.309
     - -1.419
     - 1407
     - 0.216
     - 0.9682
   * - ff_cold_low_passives_high
     - 838.7
     - -1.459
     - 0.0049
     - -48.69
     - -62.43
     - 0.056
     - 268.8
     - 0.274
     - -1.424
     - 1389
     - 0.206
     - 0.9763
   * - ff_cold_low_passives_low
     - 977.1
     - -1.447
     - 0.0044
     - -50.85
     - -59.47
     - 0.074
     - 268.5
     - 0.309
     - -1.424
     - 1389
     - 0.221
     - 0.9716
   * - ff_hot_high_passives_high
     - 571.2
     - -1.464
     - 0.0064
     - -43.95
     - -62.65
     - 0.055
     - 277.2
     - 0.274
     - -1.487
     - 945
     - 0.294
     - 0.9447
   * - ff_hot_high_passives_low
     - 663.1
     - -1.447
     - 0.0051
     - -45.64
     - -59.74
     - 0.072
     - 276.9
     - 0.309
     - -1.487
     - 945
     - 0.358
     - 0.9371
   * - ff_hot_low_passives_high
     - 557.0
     - -1.500
     - 0.0072
     - -43.97
     - -62.64
     - 0.056
     - 272.2
     - 0.274
     - -1.488
     - 936
     - 0.205
     - 0.9677
   * - ff_hot_low_passives_low
     - 646.0
     - -1.474
     - 0.0059
     - -45.69
     - -59.73
     - 0.074
     - 271.9
     - 0.309
     - -1.488
     - 936
     - 0.189
     - 0.9626
   * - fs_cold_high_passives_high
     - 800.5
     - -0.995
     - 0.0029
     - -46.65
     - -62.47
     - 0.056
     - 274.0
     - 0.274
     - -0.967
     - 1344
     - 0.204
     - 0.9775
   * - fs_cold_high_passives_low
     - 928.0
     - -0.977
     - 0.0019
     - -48.48
     - -59.58
     - 0.073
     - 273.7
     - 0.309
     - -0.967
     - 1344
     - 0.161
     - 0.9719
   * - fs_cold_low_passives_high
     - 766.8
     - -1.032
     - 0.0054
     - -48.01
     - -62.47
     - 0.057
     - 269.1
     - 0.274
     - -0.973
     - 1326
     - 0.278
     - 0.9782
   * - fs_cold_low_passives_low
     - 889.0
     - -1.012
     - 0.0039
     - -50.21
     - -59.58
     - 0.075
     - 268.8
     - 0.309
     - -0.973
     - 1326
     - 0.288
     - 0.9742
   * - fs_hot_high_passives_high
     - 533.8
     - -1.052
     - 0.0069
     - -43.26
     - -62.77
     - 0.056
     - 276.7
     - 0.274
     - -1.056
     - 918
     - 0.272
     - 0.9542
   * - fs_hot_high_passives_low
     - 617.7
     - -1.030
     - 0.0053
     - -44.99
     - -59.93
     - 0.073
     - 276.4
     - 0.309
     - -1.056
     - 918
     - 0.285
     - 0.9457
   * - fs_hot_low_passives_high
     - 516.3
     - -1.103
     - 0.0081
     - -43.20
     - -62.75
     - 0.057
     - 271.9
     - 0.274
     - -1.061
     - 909
     - 0.224
     - 0.9752
   * - fs_hot_low_passives_low
     - 596.7
     - -1.072
     - 0.0065
     - -44.93
     - -59.92
     - 0.075
     - 271.6
     - 0.309
     - -1.061
     - 909
     - 0.217
     - 0.9711
   * - sf_cold_high_passives_high
     - 853.0
     - -1.013
     - 0.0032
     - -47.26
     - -62.20
     - 0.059
     - 273.1
     - 0.274
     - -0.980
     - 1379
     - 0.213
     - 0.9757
   * - sf_cold_high_passives_low
     - 992.7
     - -0.998
     - 0.0023
     - -49.17
     - -59.22
     - 0.078
     - 272.8
     - 0.309
     - -0.980
     - 1379
     - 0.226
     - 0.9716
   * - sf_cold_low_passives_high
     - 820.6
     - -1.019
     - 0.0044
     - -49.72
     - -62.21
     - 0.059
     - 267.1
     - 0.274
     - -1.002
     - 1348
     - 0.244
     - 0.9773
   * - sf_cold_low_passives_low
     - 956.0
     - -1.012
     - 0.0037
     - -52.40
     - -59.23
     - 0.078
     - 266.8
     - 0.309
     - -1.002
     - 1348
     - 0.243
     - 0.9734
   * - sf_hot_high_passives_high
     - 570.2
     - -1.042
     - 0.0050
     - -44.05
     - -62.41
     - 0.059
     - 275.8
     - 0.274
     - -1.023
     - 939
     - 0.255
     - 0.9601
   * - sf_hot_high_passives_low
     - 662.5
     - -1.020
     - 0.0036
     - -45.96
     - -59.46
     - 0.078
     - 275.5
     - 0.309
     - -1.023
     - 939
     - 0.268
     - 0.9522
   * - sf_hot_low_passives_high
     - 553.3
     - -1.085
     - 0.0067
     - -44.04
     - -62.40
     - 0.059
     - 270.7
     - 0.274
     - -1.030
     - 928
     - 0.208
     - 0.9774
   * - sf_hot_low_passives_low
     - 642.6
     - -1.061
     - 0.0052
     - -45.99
     - -59.46
     - 0.078
     - 270.4
     - 0.309
     - -1.030
     - 928
     - 0.208
     - 0.9731
   * - ss_cold_high_passives_high
     - 792.4
     - -0.735
     - 0.0039
     - -46.78
     - -62.31
     - 0.058
     - 273.1
     - 0.274
     - -0.688
     - 1324
     - 0.210
     - 0.9773
   * - ss_cold_high_passives_low
     - 920.2
     - -0.720
     - 0.0031
     - -48.77
     - -59.40
     - 0.078
     - 272.7
     - 0.309
     - -0.688
     - 1324
     - 0.226
     - 0.9741
   * - ss_cold_low_passives_high
     - 752.2
     - -0.755
     - 0.0057
     - -48.82
     - -62.31
     - 0.059
     - 267.6
     - 0.274
     - -0.714
     - 1295
     - 0.266
     - 0.9782
   * - ss_cold_low_passives_low
     - 872.0
     - -0.739
     - 0.0050
     - -51.35
     - -59.40
     - 0.078
     - 267.3
     - 0.309
     - -0.714
     - 1295
     - 0.273
     - 0.9750
   * - ss_hot_high_passives_high
     - 535.8
     - -0.795
     - 0.0056
     - -43.46
     - -62.59
     - 0.058
     - 275.6
     - 0.274
     - -0.752
     - 916
     - 0.274
     - 0.9682
   * - ss_hot_high_passives_low
     - 620.7
     - -0.765
     - 0.0039
     - -45.37
     - -59.73
     - 0.078
     - 275.3
     - 0.309
     - -0.752
     - 916
     - 0.238
     - 0.9607
   * - ss_hot_low_passives_high
     - 513.8
     - -0.831
     - 0.0075
     - -43.45
     - -62.58
     - 0.059
     - 270.6
     - 0.274
     - -0.759
     - 905
     - 0.217
     - 0.9803
   * - ss_hot_low_passives_low
     - 595.8
     - -0.809
     - 0.0059
     - -45.39
     - -59.72
     - 0.078
     - 270.3
     - 0.309
     - -0.759
     - 905
     - 0.235
     - 0.9774
