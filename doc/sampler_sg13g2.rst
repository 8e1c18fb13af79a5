.. ----------------------------------------------------------------------
.. sampler_sg13g2.rst    Written by huetap.views.datasheet, not by hand
.. ----------------------------------------------------------------------

Probe sampler, SG13G2
=====================

1. Design
---------

The sampler probes substrate and return-ground bounce beside a converter on SG13G2. IN is buffered by a PMOS source follower in its own n-well, tied to its source, with 11 fingers of 5/0.13 um biased at 220 uA by a mirror of ratio 11 from the 20 uA reference. The follower output is sampled onto the hold capacitor CH by a bootstrapped NMOS T-switch of 6 fingers of 2/0.13 um per series device, with a body that follows CB's bottom plate, in an isolated p-well. The bootstrap capacitor CB has 8 MIM units (499.7 fF at tt), and CH has 4 units of 6.4 um (249.9 fF at tt), with its top plate on HOLD and its bottom plate on VSS. The supply is 1.2 V.

Every figure below is taken from the extracted sampler. The row figures come from the run `taskset -c 2,3 signoff run signoff/sampler_sg13g2.toml on commit 27f701c`, and the held waveform and the typical pedestal from `signoff sim signoff/sampler_sg13g2.toml pedestal --corner tt --samples 0 on commit 27f701c`.

2. Ports
--------

The sampler has the ports in the table below, each labelled on metal in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Direction
     - Function
   * - IN
     - input
     - Probe input, the gate of the follower, -160 to +160 mV about 0 V
   * - HOLD
     - output
     - Hold node, the top plate of CH, for at most 30 fF of external load
   * - TRACK
     - input
     - Track command at VDD levels, high to track and low to hold
   * - IBIAS
     - inout
     - Bias reference, 20 uA drawn out of the pin
   * - VDD
     - supply
     - Supply
   * - VSS
     - supply
     - Analog ground of the NMOS sources, the isolated p-well and CH
   * - SUB
     - supply
     - Substrate tie of the outer P+ guard ring

3. Specification rows
---------------------

Each row must hold at every locked corner (tt, ss_hot_low, ss_cold_low, ff_cold_high, ff_hot_high). The tables give the worst figure of each row and the corner, and for a mismatch row the sample, where it falls.

The table below gives the rows of the specification.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 20 8 34

   * - Row
     - Limit
     - Worst
     - Where
     - Verdict
     - Condition
   * - track_bandwidth
     - >= 500 MHz
     - 654.1
     - ss_hot_low
     - met
     - track -3 dB bandwidth, input to hold node
   * - small_signal_gain
     - >= -2.5 dB
     - -0.6248
     - ss_cold_low
     - met
     - small-signal gain, input to hold node
   * - gain_deviation
     - <= 0.3 dB
     - 0.02712
     - ff_hot_high
     - met
     - gain spread for 100 MHz sines of 10 to 160 mV amplitude centred at 0 V
   * - hold_feedthrough
     - <= -50 dB
     - -53.04
     - ff_cold_high
     - met
     - hold-mode feedthrough at 100 MHz
   * - hold_droop
     - <= 0.5 mV
     - 0.1094
     - ff_cold_high temp=125
     - met
     - droop over a 200 ns hold at 125 C
   * - supply_current
     - <= 300 uA
     - 258.3
     - ff_hot_high
     - met
     - mean supply current, clocked at the 25 ns test period with a 10 ns hold
   * - track_bandwidth_mismatch
     - >= 500 MHz
     - 647.7
     - ss_hot_low sample 26
     - met
     - track -3 dB bandwidth over 30 mismatch samples where the row binds
   * - supply_current_mismatch
     - <= 300 uA
     - 264.7
     - ff_hot_high sample 21
     - met
     - mean supply current, clocked at the 25 ns test period with a 10 ns hold, over 30 mismatch samples where the row binds
   * - hold_droop_mismatch
     - <= 0.5 mV
     - 0.1716
     - ff_cold_high temp=125, 3sigma of 30 samples
     - met
     - largest droop of the three held inputs over a 200 ns hold at 125 C, mean plus three sigma of 30 mismatch samples where the row binds
   * - track_distortion
     - <= -40 dB
     - -42.36
     - ff_hot_high
     - met
     - everything at HOLD but DC and the fundamental, for a 100 MHz sine of 160 mV amplitude centred at 0 V

The project holds the rows in the table below, which share the specification's rows between the follower and the switch.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 20 8 34

   * - Row
     - Limit
     - Worst
     - Where
     - Verdict
     - Condition
   * - follower_gain
     - >= -2 dB
     - -0.8678
     - ff_hot_high
     - met
     - follower small-signal gain into CH and the 30 fF external load, IN at -160, 0 and +160 mV
   * - follower_bandwidth
     - >= 630 MHz
     - 1144
     - ss_hot_low
     - met
     - follower -3 dB bandwidth into CH and the 30 fF external load, IN at -160, 0 and +160 mV
   * - hold_coupling
     - <= 0.35 fF
     - 0.5218
     - ff_cold_high
     - missed
     - extracted coupling to HOLD from S, IN and SUB, the T-switch straps through CREF
   * - follower_bias
     - <= 20 %
     - 3.932
     - ff_hot_high
     - met
     - follower current at the hold-state operating point against the design record
   * - rebuild_residual
     - <= 1 mV
     - 0.2832
     - ff_hot_high
     - met
     - rms residual of 64 held values against the tracked reference after the fit
   * - rebuild_gain
     - 0.97 to 1.03
     - 0.9394
     - ff_hot_high
     - missed
     - fitted gain of the held values against the tracked reference

The stretch rows in the table below are printed and gate nothing. A missed stretch row is listed with the hold capacitance that it would need.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 20 8 34

   * - Row
     - Limit
     - Worst
     - Where
     - Verdict
     - Condition
   * - pedestal_spread
     - <= 0.1 mV
     - 0.3746
     - tt, sigma of 40 samples
     - missed
     - pedestal spread over a 40-run Monte Carlo
   * - ktc_noise
     - <= 100 uV
     - 198.2
     - ff_hot_high
     - missed
     - sampled kT/C noise, rms

4. Typical performance
----------------------

The table below gives the figures of the extracted sampler at tt.

.. list-table::
   :header-rows: 1
   :widths: 22 26 8 44

   * - Figure
     - Value
     - Unit
     - Condition
   * - Track bandwidth
     - 877.4
     - MHz
     - HOLD loaded with 30 fF
   * - Small-signal gain
     - -0.5559
     - dB
     - steps of 10 mV about 0 V
   * - Hold feedthrough
     - -53.93 / -53.93 / -53.93
     - dB
     - 100 MHz, IN at -160, 0, 160 mV
   * - Hold droop
     - 0.0118 / 0.0107 / 0.0124
     - mV
     - 200 ns at 125 C, IN at -160, 0, 160 mV
   * - Pedestal
     - -64.26 / -68.39 / -72.29
     - mV
     - IN at -160, 0, 160 mV
   * - Tracked level
     - 0.3509 / 0.5004 / 0.6509
     - V
     - HOLD while tracking, IN at -160, 0, 160 mV
   * - Supply current
     - 251.1
     - uA
     - mean at the 25 ns test period with a 10 ns hold, reference included

The track response below is the gain of each tone of the track bench's multitone against the 10 MHz tone, with HOLD loaded by 30 fF. It falls through -3 dB at 877.4 MHz.

.. figure:: figures/sampler_sg13g2_track.svg

   Track response at tt

The held waveform below is the pedestal bench at tt. IN steps from -160 mV to 0 V and to +160 mV 5 ns into each hold, and each hold edge drops HOLD by the pedestal.

.. figure:: figures/sampler_sg13g2_held.svg

   Held waveform at tt

5. Crossings
------------

Each row bench was run once outside CI at the crossings of process, temperature, supply and passives, by `python tools/crossings.py --kit sg13g2` on commit 27f701c. The document "Sampler crossings, SG13G2" gives every figure. The table below gives each row's worst figure over the crossings.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 48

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

6. Characterised figures
------------------------

The pedestal at IN of 0 V has a mean of -68.38 mV and a sigma of 0.375 mV over 40 mismatch samples at tt, from the run `taskset -c 2,3 signoff run signoff/sampler_sg13g2.toml on commit bc7e366`. It moves by -7.57 mV for each 100 mV of VDD, from `signoff sim signoff/sampler_sg13g2.toml pedestal --corner tt --samples 0 --at vdd=1.1,1.2,1.3` (pedestal supply sweep on commit bc7e366).

The table below gives the noise split at each corner, from the same run. The tracked noise is the .noise figure of HOLD while tracking, split into the follower's and the switch's shares, and the held noise is the spread of held values in the clocked transient.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Corner
     - Tracked (uV)
     - Follower (uV)
     - Switch (uV)
     - Held (uV)
   * - tt
     - 169.2
     - 144.7
     - 87.81
     - 159.5
   * - ss_hot_low
     - 187.6
     - 157.8
     - 101.5
     - 186.2
   * - ss_cold_low
     - 142.3
     - 119.1
     - 77.83
     - 137.7
   * - ff_cold_high
     - 154.7
     - 132.4
     - 80.03
     - 155.6
   * - ff_hot_high
     - 203.2
     - 170.9
     - 109.8
     - 198.2

The table below gives the track-mode distortion of the 160 mV, 100 MHz segment of the linearity bench (everything but the fundamental, in dB of the fundamental), for the design and with the bootstrap capacitor cut to a quarter (the fault entry bootstrap_cap_quarter_distortion of that run, tests/faults/bootstrap_cap_quarter.patch applied).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Design (dB)
     - CB at a quarter (dB)
   * - tt
     - -45.4
     - -43.4
   * - ss_hot_low
     - -45.5
     - -39.9
   * - ss_cold_low
     - -47.5
     - -23.7
   * - ff_cold_high
     - -45.5
     - -44.9
   * - ff_hot_high
     - -42.4
     - -42.2

7. Area
-------

The table below gives the area of each cell's layout, as the sign-off LVS reads it.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Cell
     - Area (um2)
   * - follower
     - 453.47
   * - switch
     - 1596.5
   * - cap_array
     - 1215.2
   * - sampler
     - 8874.8
