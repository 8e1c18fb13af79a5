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
3aa3457. A crossing is named by its process, its temperature (cold -40 C,
hot 125 C), its supply and its passives. The droop row runs at 125 C at
every crossing, as it does at the locked corners. The droop and rebuild
benches were run again at every crossing by `python tools/crossings.py --kit
sky130 --benches droop rebuild` on commit 5bedda2, and their figures below
are those of that run.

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
     - 546.1
     - ss_hot_low_passives_high
   * - small_signal_gain
     - >= -2.5
     - -1.506
     - ff_hot_low_passives_high
   * - gain_deviation
     - <= 0.3
     - 0.007023
     - fs_hot_low_passives_high
   * - hold_feedthrough
     - <= -50
     - -59.2
     - sf_cold_high_passives_low
   * - hold_droop
     - <= 0.5
     - 0.07857
     - sf_hot_low_passives_low
   * - supply_current
     - <= 300
     - 284.2
     - ff_hot_high_passives_high
   * - track_distortion
     - <= -40
     - -44.24
     - fs_hot_low_passives_high
   * - follower_gain
     - >= -2
     - -1.486
     - ff_hot_low_passives_high
   * - follower_bandwidth
     - >= 700
     - 957.7
     - ss_hot_low_passives_high
   * - hold_coupling
     - <= 0.37
     - 0.3094
     - ss_hot_low_passives_low
   * - rebuild_residual
     - <= 1
     - 0.343
     - ff_hot_high_passives_low
   * - rebuild_gain
     - 0.97 to 1.03
     - 0.9366
     - ff_hot_high_passives_low

3. Misses
---------

The crossings below miss a row.

- rebuild_gain at ss_hot_high_passives_low: 0.9614 against 0.97 to 1.03
- rebuild_gain at ss_hot_high_passives_high: 0.968 against 0.97 to 1.03
- rebuild_gain at ff_cold_high_passives_low: 0.9684 against 0.97 to 1.03
- rebuild_gain at ff_hot_low_passives_low: 0.9627 against 0.97 to 1.03
- rebuild_gain at ff_hot_low_passives_high: 0.9681 against 0.97 to 1.03
- rebuild_gain at ff_hot_high_passives_low: 0.9366 against 0.97 to 1.03
- rebuild_gain at ff_hot_high_passives_high: 0.9458 against 0.97 to 1.03
- rebuild_gain at sf_hot_high_passives_low: 0.9529 against 0.97 to 1.03
- rebuild_gain at sf_hot_high_passives_high: 0.9603 against 0.97 to 1.03
- rebuild_gain at fs_hot_high_passives_low: 0.9483 against 0.97 to 1.03
- rebuild_gain at fs_hot_high_passives_high: 0.9545 against 0.97 to 1.03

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
     - 923.1
     - -1.426
     - 0.0017
     - -48.62
     - -62.41
     - 0.055
     - 280.3
     - 0.274
     - -1.417
     - 1493
     - 0.181
     - 0.9724
   * - ff_cold_high_passives_low
     - 1071.9
     - -1.417
     - 0.0010
     - -50.33
     - -59.45
     - 0.072
     - 280.3
     - 0.309
     - -1.417
     - 1493
     - 0.182
     - 0.9684
   * - ff_cold_low_passives_high
     - 893.1
     - -1.459
     - 0.0044
     - -50.13
     - -62.41
     - 0.056
     - 277.6
     - 0.274
     - -1.422
     - 1471
     - 0.197
     - 0.9773
   * - ff_cold_low_passives_low
     - 1038.1
     - -1.448
     - 0.0041
     - -52.26
     - -59.46
     - 0.074
     - 277.5
     - 0.309
     - -1.422
     - 1471
     - 0.210
     - 0.9728
   * - ff_hot_high_passives_high
     - 609.0
     - -1.469
     - 0.0054
     - -44.99
     - -62.63
     - 0.055
     - 284.2
     - 0.274
     - -1.482
     - 1002
     - 0.287
     - 0.9458
   * - ff_hot_high_passives_low
     - 705.7
     - -1.454
     - 0.0044
     - -46.62
     - -59.71
     - 0.072
     - 284.2
     - 0.309
     - -1.482
     - 1002
     - 0.343
     - 0.9366
   * - ff_hot_low_passives_high
     - 593.2
     - -1.506
     - 0.0063
     - -45.00
     - -62.62
     - 0.056
     - 281.3
     - 0.274
     - -1.486
     - 992
     - 0.179
     - 0.9681
   * - ff_hot_low_passives_low
     - 686.8
     - -1.482
     - 0.0053
     - -46.67
     - -59.71
     - 0.074
     - 281.3
     - 0.309
     - -1.486
     - 992
     - 0.185
     - 0.9627
   * - fs_cold_high_passives_high
     - 853.3
     - -0.997
     - 0.0022
     - -47.93
     - -62.46
     - 0.056
     - 280.4
     - 0.274
     - -0.965
     - 1426
     - 0.170
     - 0.9772
   * - fs_cold_high_passives_low
     - 987.6
     - -0.980
     - 0.0015
     - -49.70
     - -59.57
     - 0.073
     - 280.4
     - 0.309
     - -0.965
     - 1426
     - 0.162
     - 0.9725
   * - fs_cold_low_passives_high
     - 815.9
     - -1.043
     - 0.0054
     - -49.50
     - -62.46
     - 0.057
     - 277.6
     - 0.274
     - -0.971
     - 1404
     - 0.286
     - 0.9783
   * - fs_cold_low_passives_low
     - 943.8
     - -1.026
     - 0.0039
     - -51.70
     - -59.57
     - 0.075
     - 277.6
     - 0.309
     - -0.971
     - 1404
     - 0.295
     - 0.9750
   * - fs_hot_high_passives_high
     - 569.0
     - -1.059
     - 0.0058
     - -44.28
     - -62.75
     - 0.056
     - 284.1
     - 0.274
     - -1.055
     - 973
     - 0.255
     - 0.9545
   * - fs_hot_high_passives_low
     - 657.4
     - -1.039
     - 0.0046
     - -45.95
     - -59.91
     - 0.073
     - 284.1
     - 0.309
     - -1.055
     - 973
     - 0.278
     - 0.9483
   * - fs_hot_low_passives_high
     - 549.5
     - -1.116
     - 0.0070
     - -44.24
     - -62.73
     - 0.057
     - 281.4
     - 0.274
     - -1.060
     - 964
     - 0.239
     - 0.9754
   * - fs_hot_low_passives_low
     - 634.1
     - -1.088
     - 0.0058
     - -45.93
     - -59.90
     - 0.075
     - 281.4
     - 0.309
     - -1.060
     - 964
     - 0.230
     - 0.9711
   * - sf_cold_high_passives_high
     - 908.3
     - -1.013
     - 0.0025
     - -48.55
     - -62.19
     - 0.059
     - 279.2
     - 0.274
     - -0.978
     - 1462
     - 0.205
     - 0.9771
   * - sf_cold_high_passives_low
     - 1055.0
     - -1.000
     - 0.0019
     - -50.42
     - -59.20
     - 0.078
     - 279.1
     - 0.309
     - -0.978
     - 1462
     - 0.193
     - 0.9727
   * - sf_cold_low_passives_high
     - 871.7
     - -1.022
     - 0.0055
     - -51.83
     - -62.20
     - 0.059
     - 275.8
     - 0.274
     - -1.006
     - 1413
     - 0.228
     - 0.9786
   * - sf_cold_low_passives_low
     - 1012.9
     - -1.015
     - 0.0050
     - -54.68
     - -59.21
     - 0.079
     - 275.8
     - 0.309
     - -1.006
     - 1413
     - 0.234
     - 0.9752
   * - sf_hot_high_passives_high
     - 607.2
     - -1.047
     - 0.0041
     - -45.14
     - -62.39
     - 0.059
     - 281.5
     - 0.274
     - -1.021
     - 995
     - 0.240
     - 0.9603
   * - sf_hot_high_passives_low
     - 704.3
     - -1.027
     - 0.0030
     - -47.01
     - -59.44
     - 0.078
     - 281.5
     - 0.309
     - -1.021
     - 995
     - 0.246
     - 0.9529
   * - sf_hot_low_passives_high
     - 588.3
     - -1.089
     - 0.0058
     - -45.21
     - -62.38
     - 0.059
     - 278.9
     - 0.274
     - -1.028
     - 982
     - 0.187
     - 0.9774
   * - sf_hot_low_passives_low
     - 682.0
     - -1.066
     - 0.0047
     - -47.14
     - -59.44
     - 0.079
     - 278.9
     - 0.309
     - -1.028
     - 982
     - 0.196
     - 0.9732
   * - ss_cold_high_passives_high
     - 843.7
     - -0.736
     - 0.0033
     - -48.10
     - -62.30
     - 0.058
     - 279.3
     - 0.274
     - -0.687
     - 1404
     - 0.206
     - 0.9787
   * - ss_cold_high_passives_low
     - 977.9
     - -0.723
     - 0.0026
     - -50.05
     - -59.38
     - 0.077
     - 279.2
     - 0.309
     - -0.687
     - 1404
     - 0.200
     - 0.9749
   * - ss_cold_low_passives_high
     - 798.6
     - -0.768
     - 0.0067
     - -50.82
     - -62.30
     - 0.059
     - 276.0
     - 0.274
     - -0.718
     - 1358
     - 0.274
     - 0.9795
   * - ss_cold_low_passives_low
     - 923.5
     - -0.754
     - 0.0062
     - -53.42
     - -59.38
     - 0.078
     - 275.9
     - 0.309
     - -0.718
     - 1358
     - 0.277
     - 0.9764
   * - ss_hot_high_passives_high
     - 570.4
     - -0.800
     - 0.0045
     - -44.55
     - -62.57
     - 0.058
     - 281.6
     - 0.274
     - -0.751
     - 970
     - 0.259
     - 0.9680
   * - ss_hot_high_passives_low
     - 659.8
     - -0.773
     - 0.0032
     - -46.43
     - -59.71
     - 0.077
     - 281.6
     - 0.309
     - -0.751
     - 970
     - 0.238
     - 0.9614
   * - ss_hot_low_passives_high
     - 546.1
     - -0.836
     - 0.0069
     - -44.63
     - -62.56
     - 0.059
     - 279.0
     - 0.274
     - -0.758
     - 958
     - 0.215
     - 0.9807
   * - ss_hot_low_passives_low
     - 632.1
     - -0.816
     - 0.0053
     - -46.55
     - -59.70
     - 0.078
     - 279.0
     - 0.309
     - -0.758
     - 958
     - 0.228
     - 0.9777
