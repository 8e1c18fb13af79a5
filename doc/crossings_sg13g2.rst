.. ----------------------------------------------------------------------
.. crossings_sg13g2.rst    Written by tools/crossings.py, not by hand
.. ----------------------------------------------------------------------

Sampler crossings, SG13G2
=========================

1. Runs
-------

Each row bench of the sampler and its follower was run once on the extracted
netlists at 32 crossings of process, temperature, supply and passives,
without mismatch, by `python tools/crossings.py --kit sg13g2 --jobs 6` on
commit 5a90431. A crossing is named by its process, its temperature (cold
-40 C, hot 125 C), its supply and its passives. The droop row runs at 125 C
at every crossing, as it does at the locked corners.

2. Worst figures
----------------

The table below gives each row's worst figure over all crossings.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Crossing
   * - track_bandwidth
     - >= 500
     - 653.2
     - ss_hot_low_passives_high
   * - small_signal_gain
     - >= -2.5
     - -0.6001
     - ff_hot_low_passives_high
   * - gain_deviation
     - <= 0.3
     - 0.03023
     - ff_hot_low_passives_high
   * - hold_feedthrough
     - <= -50
     - -52.87
     - sf_cold_low_passives_low
   * - hold_droop
     - <= 0.5
     - 0.4256
     - ff_hot_high_passives_low
   * - supply_current
     - <= 300
     - 249.8
     - ff_hot_high_passives_high
   * - follower_gain
     - >= -2
     - -0.8789
     - ff_hot_low_passives_high
   * - follower_bandwidth
     - >= 630
     - 1144
     - ss_hot_low_passives_high
   * - hold_coupling
     - <= 0.35
     - 0.5309
     - ss_hot_low_passives_low
   * - follower_bias
     - <= 20
     - 3.932
     - ff_hot_high_passives_low

3. Misses
---------

The crossings below miss a row.

- hold_coupling at ss_hot_low_passives_high: 0.526 against 0.35
- hold_coupling at ss_hot_low_passives_low: 0.5309 against 0.35
- hold_coupling at ss_cold_low_passives_low: 0.5309 against 0.35
- hold_coupling at ss_cold_high_passives_high: 0.526 against 0.35
- hold_coupling at ss_cold_low_passives_high: 0.526 against 0.35
- hold_coupling at ss_cold_high_passives_low: 0.5309 against 0.35
- hold_coupling at ss_hot_high_passives_high: 0.526 against 0.35
- hold_coupling at ss_hot_high_passives_low: 0.5309 against 0.35
- hold_coupling at ff_cold_low_passives_high: 0.526 against 0.35
- hold_coupling at ff_cold_low_passives_low: 0.5309 against 0.35
- hold_coupling at ff_cold_high_passives_low: 0.5309 against 0.35
- hold_coupling at ff_cold_high_passives_high: 0.526 against 0.35
- hold_coupling at ff_hot_low_passives_low: 0.5309 against 0.35
- hold_coupling at ff_hot_high_passives_low: 0.5309 against 0.35
- hold_coupling at ff_hot_high_passives_high: 0.526 against 0.35
- hold_coupling at sf_cold_low_passives_low: 0.5309 against 0.35
- hold_coupling at sf_cold_low_passives_high: 0.526 against 0.35
- hold_coupling at ff_hot_low_passives_high: 0.526 against 0.35
- hold_coupling at sf_cold_high_passives_low: 0.5309 against 0.35
- hold_coupling at sf_cold_high_passives_high: 0.526 against 0.35
- hold_coupling at sf_hot_low_passives_high: 0.526 against 0.35
- hold_coupling at sf_hot_high_passives_high: 0.526 against 0.35
- hold_coupling at sf_hot_low_passives_low: 0.5309 against 0.35
- hold_coupling at sf_hot_high_passives_low: 0.5309 against 0.35
- hold_coupling at fs_cold_low_passives_low: 0.5309 against 0.35
- hold_coupling at fs_cold_low_passives_high: 0.526 against 0.35
- hold_coupling at fs_hot_low_passives_low: 0.5309 against 0.35
- hold_coupling at fs_cold_high_passives_low: 0.5309 against 0.35
- hold_coupling at fs_cold_high_passives_high: 0.526 against 0.35
- hold_coupling at fs_hot_low_passives_high: 0.526 against 0.35
- hold_coupling at fs_hot_high_passives_low: 0.5309 against 0.35
- hold_coupling at fs_hot_high_passives_high: 0.526 against 0.35

4. Figures at each crossing
---------------------------

The table below gives each row's worst figure over its bench's printed values at each crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - BW (MHz)
     - gain (dB)
     - spread (dB)
     - FT (dB)
     - droop (mV)
     - supply (uA)
     - CC (fF)
     - F gain (dB)
     - F BW (MHz)
   * - ff_cold_high_passives_high
     - 970.9
     - -0.539
     - 0.0077
     - -54.60
     - 0.216
     - 248.7
     - 0.526
     - -0.621
     - 1541
   * - ff_cold_high_passives_low
     - 1093.5
     - -0.539
     - 0.0069
     - -52.89
     - 0.426
     - 248.7
     - 0.531
     - -0.621
     - 1541
   * - ff_cold_low_passives_high
     - 880.3
     - -0.561
     - 0.0085
     - -54.60
     - 0.230
     - 242.8
     - 0.526
     - -0.633
     - 1514
   * - ff_cold_low_passives_low
     - 984.1
     - -0.559
     - 0.0074
     - -52.89
     - 0.409
     - 242.8
     - 0.531
     - -0.633
     - 1514
   * - ff_hot_high_passives_high
     - 743.2
     - -0.579
     - 0.0278
     - -54.60
     - 0.216
     - 249.8
     - 0.526
     - -0.868
     - 1181
   * - ff_hot_high_passives_low
     - 838.3
     - -0.577
     - 0.0271
     - -52.90
     - 0.426
     - 249.8
     - 0.531
     - -0.868
     - 1181
   * - ff_hot_low_passives_high
     - 688.6
     - -0.600
     - 0.0302
     - -54.61
     - 0.230
     - 245.8
     - 0.526
     - -0.879
     - 1162
   * - ff_hot_low_passives_low
     - 773.5
     - -0.595
     - 0.0294
     - -52.90
     - 0.409
     - 245.8
     - 0.531
     - -0.879
     - 1162
   * - fs_cold_high_passives_high
     - 974.0
     - -0.525
     - 0.0052
     - -54.60
     - 0.023
     - 244.5
     - 0.526
     - -0.577
     - 1545
   * - fs_cold_high_passives_low
     - 1094.9
     - -0.524
     - 0.0043
     - -52.89
     - 0.038
     - 244.5
     - 0.531
     - -0.577
     - 1545
   * - fs_cold_low_passives_high
     - 873.8
     - -0.566
     - 0.0081
     - -54.59
     - 0.027
     - 237.8
     - 0.526
     - -0.592
     - 1518
   * - fs_cold_low_passives_low
     - 973.4
     - -0.559
     - 0.0071
     - -52.89
     - 0.039
     - 237.8
     - 0.531
     - -0.592
     - 1518
   * - fs_hot_high_passives_high
     - 739.5
     - -0.542
     - 0.0118
     - -54.61
     - 0.023
     - 246.1
     - 0.526
     - -0.634
     - 1164
   * - fs_hot_high_passives_low
     - 833.0
     - -0.538
     - 0.0109
     - -52.90
     - 0.038
     - 246.1
     - 0.531
     - -0.634
     - 1164
   * - fs_hot_low_passives_high
     - 679.8
     - -0.577
     - 0.0144
     - -54.61
     - 0.027
     - 241.7
     - 0.526
     - -0.647
     - 1147
   * - fs_hot_low_passives_low
     - 761.9
     - -0.569
     - 0.0135
     - -52.90
     - 0.039
     - 241.7
     - 0.531
     - -0.647
     - 1147
   * - sf_cold_high_passives_high
     - 961.5
     - -0.534
     - 0.0064
     - -54.62
     - 0.019
     - 247.4
     - 0.526
     - -0.603
     - 1539
   * - sf_cold_high_passives_low
     - 1079.3
     - -0.533
     - 0.0055
     - -52.92
     - 0.030
     - 247.4
     - 0.531
     - -0.603
     - 1539
   * - sf_cold_low_passives_high
     - 839.4
     - -0.574
     - 0.0082
     - -54.57
     - 0.021
     - 241.4
     - 0.526
     - -0.616
     - 1513
   * - sf_cold_low_passives_low
     - 931.0
     - -0.565
     - 0.0072
     - -52.87
     - 0.029
     - 241.4
     - 0.531
     - -0.616
     - 1513
   * - sf_hot_high_passives_high
     - 736.8
     - -0.566
     - 0.0188
     - -54.62
     - 0.019
     - 248.6
     - 0.526
     - -0.753
     - 1173
   * - sf_hot_high_passives_low
     - 829.6
     - -0.562
     - 0.0178
     - -52.91
     - 0.030
     - 248.6
     - 0.531
     - -0.753
     - 1173
   * - sf_hot_low_passives_high
     - 665.7
     - -0.597
     - 0.0204
     - -54.62
     - 0.021
     - 244.5
     - 0.526
     - -0.764
     - 1156
   * - sf_hot_low_passives_low
     - 744.9
     - -0.588
     - 0.0195
     - -52.91
     - 0.029
     - 244.5
     - 0.531
     - -0.764
     - 1156
   * - ss_cold_high_passives_high
     - 966.3
     - -0.525
     - 0.0049
     - -54.62
     - 0.014
     - 243.1
     - 0.526
     - -0.567
     - 1552
   * - ss_cold_high_passives_low
     - 1082.9
     - -0.522
     - 0.0040
     - -52.92
     - 0.013
     - 243.1
     - 0.531
     - -0.567
     - 1552
   * - ss_cold_low_passives_high
     - 831.0
     - -0.596
     - 0.0111
     - -54.63
     - 0.018
     - 236.2
     - 0.526
     - -0.583
     - 1523
   * - ss_cold_low_passives_low
     - 917.0
     - -0.585
     - 0.0104
     - -52.92
     - 0.019
     - 236.2
     - 0.531
     - -0.583
     - 1523
   * - ss_hot_high_passives_high
     - 731.1
     - -0.542
     - 0.0095
     - -54.62
     - 0.014
     - 245.0
     - 0.526
     - -0.602
     - 1163
   * - ss_hot_high_passives_low
     - 821.8
     - -0.535
     - 0.0086
     - -52.92
     - 0.013
     - 245.0
     - 0.531
     - -0.602
     - 1163
   * - ss_hot_low_passives_high
     - 653.2
     - -0.590
     - 0.0125
     - -54.63
     - 0.018
     - 240.3
     - 0.526
     - -0.616
     - 1144
   * - ss_hot_low_passives_low
     - 729.0
     - -0.579
     - 0.0116
     - -52.92
     - 0.019
     - 240.3
     - 0.531
     - -0.616
     - 1144
