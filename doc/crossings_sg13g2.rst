.. ----------------------------------------------------------------------
.. crossings_sg13g2.rst    Written by tools/crossings.py, not by hand
.. ----------------------------------------------------------------------

Sampler crossings, SG13G2
=========================

1. Runs
-------

Each row bench of the sampler and its follower was run once on the extracted
netlists at 32 crossings of process, temperature, supply and passives,
without mismatch, by `python tools/crossings.py --kit sg13g2` on commit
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
     - 654.1
     - ss_hot_low_passives_high
   * - small_signal_gain
     - >= -2.5
     - -0.6248
     - ss_cold_low_passives_high
   * - gain_deviation
     - <= 0.3
     - 0.02976
     - ff_hot_low_passives_high
   * - hold_feedthrough
     - <= -50
     - -53
     - sf_cold_low_passives_low
   * - hold_droop
     - <= 0.5
     - 0.1094
     - ff_hot_high_passives_low
   * - supply_current
     - <= 300
     - 258.4
     - ff_hot_high_passives_high
   * - track_distortion
     - <= -40
     - -41.69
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
     - 0.5218
     - ss_hot_low_passives_low
   * - follower_bias
     - <= 20
     - 3.932
     - ff_hot_high_passives_low
   * - rebuild_residual
     - <= 1
     - 0.2832
     - ff_hot_high_passives_low
   * - rebuild_gain
     - 0.97 to 1.03
     - 0.9394
     - ff_hot_high_passives_low

3. Misses
---------

The crossings below miss a row.

- hold_coupling at ss_cold_high_passives_low: 0.5218 against 0.35
- hold_coupling at ss_cold_high_passives_high: 0.5185 against 0.35
- hold_coupling at ss_cold_low_passives_low: 0.5218 against 0.35
- hold_coupling at ss_cold_low_passives_high: 0.5185 against 0.35
- hold_coupling at ss_hot_low_passives_high: 0.5185 against 0.35
- hold_coupling at ss_hot_low_passives_low: 0.5218 against 0.35
- hold_coupling at ss_hot_high_passives_high: 0.5185 against 0.35
- hold_coupling at ss_hot_high_passives_low: 0.5218 against 0.35
- hold_coupling at ff_cold_low_passives_low: 0.5218 against 0.35
- hold_coupling at ff_cold_high_passives_low: 0.5218 against 0.35
- hold_coupling at ff_cold_low_passives_high: 0.5185 against 0.35
- hold_coupling at ff_cold_high_passives_high: 0.5185 against 0.35
- hold_coupling at ff_hot_low_passives_low: 0.5218 against 0.35
- hold_coupling at ff_hot_high_passives_low: 0.5218 against 0.35
- hold_coupling at ff_hot_low_passives_high: 0.5185 against 0.35
- hold_coupling at ff_hot_high_passives_high: 0.5185 against 0.35
- hold_coupling at sf_cold_low_passives_low: 0.5218 against 0.35
- hold_coupling at sf_cold_high_passives_low: 0.5218 against 0.35
- hold_coupling at sf_cold_high_passives_high: 0.5185 against 0.35
- hold_coupling at sf_cold_low_passives_high: 0.5185 against 0.35
- hold_coupling at sf_hot_low_passives_low: 0.5218 against 0.35
- hold_coupling at sf_hot_low_passives_high: 0.5185 against 0.35
- hold_coupling at sf_hot_high_passives_low: 0.5218 against 0.35
- hold_coupling at sf_hot_high_passives_high: 0.5185 against 0.35
- hold_coupling at fs_cold_low_passives_low: 0.5218 against 0.35
- hold_coupling at fs_cold_low_passives_high: 0.5185 against 0.35
- hold_coupling at fs_cold_high_passives_high: 0.5185 against 0.35
- hold_coupling at fs_cold_high_passives_low: 0.5218 against 0.35
- hold_coupling at fs_hot_low_passives_low: 0.5218 against 0.35
- hold_coupling at fs_hot_low_passives_high: 0.5185 against 0.35
- hold_coupling at fs_hot_high_passives_low: 0.5218 against 0.35
- hold_coupling at fs_hot_high_passives_high: 0.5185 against 0.35
- rebuild_gain at ss_cold_high_passives_low: 0.9628 against 0.97 to 1.03
- rebuild_gain at ss_cold_high_passives_high: 0.9682 against 0.97 to 1.03
- rebuild_gain at ss_cold_low_passives_low: 0.9605 against 0.97 to 1.03
- rebuild_gain at ss_cold_low_passives_high: 0.9658 against 0.97 to 1.03
- rebuild_gain at ss_hot_low_passives_high: 0.9655 against 0.97 to 1.03
- rebuild_gain at ss_hot_low_passives_low: 0.9595 against 0.97 to 1.03
- rebuild_gain at ss_hot_high_passives_high: 0.9609 against 0.97 to 1.03
- rebuild_gain at ss_hot_high_passives_low: 0.9553 against 0.97 to 1.03
- rebuild_gain at ff_cold_low_passives_low: 0.9636 against 0.97 to 1.03
- rebuild_gain at ff_cold_high_passives_low: 0.9594 against 0.97 to 1.03
- rebuild_gain at ff_cold_low_passives_high: 0.9686 against 0.97 to 1.03
- rebuild_gain at ff_cold_high_passives_high: 0.9648 against 0.97 to 1.03
- rebuild_gain at ff_hot_low_passives_low: 0.9492 against 0.97 to 1.03
- rebuild_gain at ff_hot_high_passives_low: 0.9394 against 0.97 to 1.03
- rebuild_gain at ff_hot_low_passives_high: 0.9556 against 0.97 to 1.03
- rebuild_gain at ff_hot_high_passives_high: 0.9464 against 0.97 to 1.03
- rebuild_gain at sf_cold_low_passives_low: 0.9628 against 0.97 to 1.03
- rebuild_gain at sf_cold_high_passives_low: 0.9632 against 0.97 to 1.03
- rebuild_gain at sf_cold_high_passives_high: 0.9674 against 0.97 to 1.03
- rebuild_gain at sf_cold_low_passives_high: 0.9681 against 0.97 to 1.03
- rebuild_gain at sf_hot_low_passives_low: 0.954 against 0.97 to 1.03
- rebuild_gain at sf_hot_low_passives_high: 0.96 against 0.97 to 1.03
- rebuild_gain at sf_hot_high_passives_low: 0.944 against 0.97 to 1.03
- rebuild_gain at sf_hot_high_passives_high: 0.951 against 0.97 to 1.03
- rebuild_gain at fs_cold_low_passives_low: 0.9632 against 0.97 to 1.03
- rebuild_gain at fs_cold_low_passives_high: 0.969 against 0.97 to 1.03
- rebuild_gain at fs_cold_high_passives_high: 0.9691 against 0.97 to 1.03
- rebuild_gain at fs_cold_high_passives_low: 0.9635 against 0.97 to 1.03
- rebuild_gain at fs_hot_low_passives_low: 0.9586 against 0.97 to 1.03
- rebuild_gain at fs_hot_low_passives_high: 0.9641 against 0.97 to 1.03
- rebuild_gain at fs_hot_high_passives_low: 0.9516 against 0.97 to 1.03
- rebuild_gain at fs_hot_high_passives_high: 0.9579 against 0.97 to 1.03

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
     - F bias (%)
     - RB res (mV)
     - RB gain
   * - ff_cold_high_passives_high
     - 972.1
     - -0.541
     - 0.0079
     - -44.55
     - -54.73
     - 0.085
     - 257.1
     - 0.519
     - -0.621
     - 1541
     - 3.5
     - 0.140
     - 0.9648
   * - ff_cold_high_passives_low
     - 1094.5
     - -0.540
     - 0.0070
     - -45.46
     - -53.04
     - 0.109
     - 257.0
     - 0.522
     - -0.621
     - 1541
     - 3.5
     - 0.165
     - 0.9594
   * - ff_cold_low_passives_high
     - 881.5
     - -0.572
     - 0.0091
     - -44.77
     - -54.73
     - 0.022
     - 249.7
     - 0.519
     - -0.633
     - 1514
     - 0.9
     - 0.101
     - 0.9686
   * - ff_cold_low_passives_low
     - 985.0
     - -0.565
     - 0.0081
     - -45.64
     - -53.03
     - 0.048
     - 249.6
     - 0.522
     - -0.633
     - 1514
     - 0.9
     - 0.120
     - 0.9636
   * - ff_hot_high_passives_high
     - 744.8
     - -0.591
     - 0.0276
     - -41.69
     - -54.74
     - 0.085
     - 258.4
     - 0.519
     - -0.868
     - 1181
     - 3.9
     - 0.234
     - 0.9464
   * - ff_hot_high_passives_low
     - 839.7
     - -0.584
     - 0.0271
     - -42.36
     - -53.04
     - 0.109
     - 258.3
     - 0.522
     - -0.868
     - 1181
     - 3.9
     - 0.283
     - 0.9394
   * - ff_hot_low_passives_high
     - 690.2
     - -0.619
     - 0.0298
     - -41.80
     - -54.74
     - 0.022
     - 252.8
     - 0.519
     - -0.879
     - 1162
     - 2.2
     - 0.159
     - 0.9556
   * - ff_hot_low_passives_low
     - 774.8
     - -0.609
     - 0.0292
     - -42.52
     - -53.04
     - 0.048
     - 252.8
     - 0.522
     - -0.879
     - 1162
     - 2.2
     - 0.176
     - 0.9492
   * - fs_cold_high_passives_high
     - 975.3
     - -0.530
     - 0.0056
     - -45.42
     - -54.73
     - 0.015
     - 252.4
     - 0.519
     - -0.577
     - 1545
     - 1.6
     - 0.125
     - 0.9691
   * - fs_cold_high_passives_low
     - 1095.8
     - -0.527
     - 0.0047
     - -46.34
     - -53.04
     - 0.015
     - 252.3
     - 0.522
     - -0.577
     - 1545
     - 1.6
     - 0.126
     - 0.9635
   * - fs_cold_low_passives_high
     - 875.3
     - -0.588
     - 0.0086
     - -46.36
     - -54.72
     - 0.018
     - 244.6
     - 0.519
     - -0.592
     - 1518
     - 1.4
     - 0.116
     - 0.9690
   * - fs_cold_low_passives_low
     - 974.5
     - -0.576
     - 0.0077
     - -47.38
     - -53.03
     - 0.019
     - 244.5
     - 0.522
     - -0.592
     - 1518
     - 1.4
     - 0.108
     - 0.9632
   * - fs_hot_high_passives_high
     - 741.2
     - -0.560
     - 0.0119
     - -44.10
     - -54.74
     - 0.015
     - 254.1
     - 0.519
     - -0.634
     - 1164
     - 2.3
     - 0.167
     - 0.9579
   * - fs_hot_high_passives_low
     - 834.4
     - -0.550
     - 0.0109
     - -45.12
     - -53.05
     - 0.015
     - 254.0
     - 0.522
     - -0.634
     - 1164
     - 2.3
     - 0.187
     - 0.9516
   * - fs_hot_low_passives_high
     - 681.3
     - -0.603
     - 0.0145
     - -44.49
     - -54.74
     - 0.018
     - 248.2
     - 0.519
     - -0.647
     - 1147
     - 0.4
     - 0.129
     - 0.9641
   * - fs_hot_low_passives_low
     - 763.2
     - -0.590
     - 0.0135
     - -45.57
     - -53.05
     - 0.019
     - 248.2
     - 0.522
     - -0.647
     - 1147
     - 0.4
     - 0.146
     - 0.9586
   * - sf_cold_high_passives_high
     - 962.7
     - -0.540
     - 0.0067
     - -44.92
     - -54.75
     - 0.009
     - 256.6
     - 0.519
     - -0.603
     - 1539
     - 2.8
     - 0.120
     - 0.9674
   * - sf_cold_high_passives_low
     - 1080.2
     - -0.536
     - 0.0058
     - -45.80
     - -53.06
     - 0.008
     - 256.5
     - 0.522
     - -0.603
     - 1539
     - 2.8
     - 0.140
     - 0.9632
   * - sf_cold_low_passives_high
     - 840.9
     - -0.605
     - 0.0087
     - -45.57
     - -54.69
     - 0.014
     - 249.4
     - 0.519
     - -0.616
     - 1513
     - 0.1
     - 0.131
     - 0.9681
   * - sf_cold_low_passives_low
     - 932.2
     - -0.588
     - 0.0078
     - -46.49
     - -53.00
     - 0.015
     - 249.4
     - 0.522
     - -0.616
     - 1513
     - 0.1
     - 0.124
     - 0.9628
   * - sf_hot_high_passives_high
     - 738.5
     - -0.584
     - 0.0188
     - -42.78
     - -54.75
     - 0.009
     - 257.7
     - 0.519
     - -0.753
     - 1173
     - 3.4
     - 0.181
     - 0.9510
   * - sf_hot_high_passives_low
     - 831.0
     - -0.574
     - 0.0178
     - -43.62
     - -53.06
     - 0.008
     - 257.7
     - 0.522
     - -0.753
     - 1173
     - 3.4
     - 0.215
     - 0.9440
   * - sf_hot_low_passives_high
     - 667.2
     - -0.623
     - 0.0204
     - -43.00
     - -54.75
     - 0.014
     - 252.0
     - 0.519
     - -0.764
     - 1156
     - 1.6
     - 0.124
     - 0.9600
   * - sf_hot_low_passives_low
     - 746.3
     - -0.609
     - 0.0195
     - -43.87
     - -53.06
     - 0.015
     - 251.9
     - 0.522
     - -0.764
     - 1156
     - 1.6
     - 0.127
     - 0.9540
   * - ss_cold_high_passives_high
     - 967.8
     - -0.540
     - 0.0055
     - -45.95
     - -54.76
     - 0.014
     - 251.1
     - 0.519
     - -0.567
     - 1552
     - 1.0
     - 0.098
     - 0.9682
   * - ss_cold_high_passives_low
     - 1084.0
     - -0.531
     - 0.0046
     - -46.89
     - -53.06
     - 0.013
     - 251.0
     - 0.522
     - -0.567
     - 1552
     - 1.0
     - 0.092
     - 0.9628
   * - ss_cold_low_passives_high
     - 830.3
     - -0.625
     - 0.0111
     - -47.48
     - -54.76
     - 0.022
     - 244.1
     - 0.519
     - -0.583
     - 1523
     - 2.2
     - 0.168
     - 0.9658
   * - ss_cold_low_passives_low
     - 917.1
     - -0.610
     - 0.0105
     - -48.58
     - -53.07
     - 0.022
     - 244.0
     - 0.522
     - -0.583
     - 1523
     - 2.2
     - 0.167
     - 0.9605
   * - ss_hot_high_passives_high
     - 732.8
     - -0.569
     - 0.0096
     - -44.63
     - -54.76
     - 0.014
     - 253.0
     - 0.519
     - -0.602
     - 1163
     - 1.8
     - 0.139
     - 0.9609
   * - ss_hot_high_passives_low
     - 823.3
     - -0.555
     - 0.0087
     - -45.71
     - -53.06
     - 0.013
     - 252.9
     - 0.522
     - -0.602
     - 1163
     - 1.8
     - 0.148
     - 0.9553
   * - ss_hot_low_passives_high
     - 654.1
     - -0.616
     - 0.0125
     - -45.45
     - -54.76
     - 0.022
     - 246.9
     - 0.519
     - -0.616
     - 1144
     - 0.3
     - 0.120
     - 0.9655
   * - ss_hot_low_passives_low
     - 730.1
     - -0.604
     - 0.0116
     - -46.65
     - -53.06
     - 0.022
     - 246.8
     - 0.522
     - -0.616
     - 1144
     - 0.3
     - 0.122
     - 0.9595
