.. ----------------------------------------------------------------------
.. sampler_sky130.rst    Written by huetap.views.datasheet, not by hand
.. ----------------------------------------------------------------------

Probe sampler, SKY130
=====================

1. Design
---------

The sampler probes substrate and return-ground bounce beside a converter on SKY130. IN is buffered by a PMOS source follower in its own n-well, tied to its source, with 12 fingers of 5/0.15 um biased at 240 uA by a mirror of ratio 12 from the 20 uA reference. The follower output is sampled onto the hold capacitor CH by a bootstrapped NMOS T-switch of 8 fingers of 3/0.15 um per series device, with a body on VSS, in an isolated p-well. The bootstrap capacitor CB has 12 MIM units (799 fF at tt), and CH has 4 units of 5.62 um (266.3 fF at tt), with its top plate on HOLD and its bottom plate on VSS. The supply is 1.8 V.

Every figure below is taken from the extracted sampler. The row figures come from the run `taskset -c 0,1 signoff run signoff/sampler_sky130.toml on commit 27f701c`, and the held waveform and the typical pedestal from `signoff sim signoff/sampler_sky130.toml pedestal --corner tt --samples 0 on commit 27f701c`.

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
     - Track command at VDD levels, high to track and low to hold. After power-up, TRACK must be low for one hold time before the switch tracks, because CB charges only while holding. With TRACK high from power-up the switch can stay open until TRACK first falls.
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
     - 513.8
     - ss_hot_low
     - met
     - track -3 dB bandwidth, input to hold node
   * - small_signal_gain
     - >= -2.5 dB
     - -1.447
     - ff_hot_high
     - met
     - small-signal gain, input to hold node
   * - gain_deviation
     - <= 0.3 dB
     - 0.007512
     - ss_hot_low
     - met
     - gain spread for 100 MHz sines of 10 to 160 mV amplitude centred at 0 V
   * - hold_feedthrough
     - <= -50 dB
     - -59.47
     - ff_cold_high
     - met
     - hold-mode feedthrough at 100 MHz
   * - hold_droop
     - <= 0.5 mV
     - 0.07197
     - ff_cold_high temp=125
     - met
     - droop over a 200 ns hold at 125 C
   * - supply_current
     - <= 300 uA
     - 276.9
     - ff_hot_high
     - met
     - mean supply current, clocked at the 25 ns test period with a 10 ns hold
   * - track_bandwidth_mismatch
     - >= 500 MHz
     - 504.4
     - ss_hot_low sample 12
     - met
     - track -3 dB bandwidth over 30 mismatch samples where the row binds
   * - supply_current_mismatch
     - <= 300 uA
     - 281.6
     - ff_hot_high sample 22
     - met
     - mean supply current, clocked at the 25 ns test period with a 10 ns hold, over 30 mismatch samples where the row binds
   * - hold_droop_mismatch
     - <= 0.5 mV
     - 0.07322
     - ff_cold_high temp=125, 3sigma of 30 samples
     - met
     - largest droop of the three held inputs over a 200 ns hold at 125 C, mean plus three sigma of 30 mismatch samples where the row binds
   * - track_distortion
     - <= -40 dB
     - -43.45
     - ss_hot_low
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
     - -1.487
     - ff_hot_high
     - met
     - follower small-signal gain into CH and the 30 fF external load, IN at -160, 0 and +160 mV
   * - follower_bandwidth
     - >= 700 MHz
     - 905.5
     - ss_hot_low
     - met
     - follower -3 dB bandwidth into CH and the 30 fF external load, IN at -160, 0 and +160 mV
   * - hold_coupling
     - <= 0.37 fF
     - 0.3094
     - ff_cold_high
     - met
     - extracted coupling to HOLD from S, IN and SUB, the T-switch straps through CREF
   * - rebuild_residual
     - <= 1 mV
     - 0.3575
     - ff_hot_high
     - met
     - rms residual of 64 held values against the tracked reference after the fit
   * - rebuild_gain
     - 0.97 to 1.03
     - 0.9371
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
     - 0.4494
     - tt, sigma of 40 samples
     - missed
     - pedestal spread over a 40-run Monte Carlo
   * - ktc_noise
     - <= 100 uV
     - 155.1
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
     - 733.3
     - MHz
     - HOLD loaded with 30 fF
   * - Small-signal gain
     - -1.022
     - dB
     - steps of 10 mV about 0 V
   * - Hold feedthrough
     - -60.93 / -60.92 / -60.91
     - dB
     - 100 MHz, IN at -160, 0, 160 mV
   * - Hold droop
     - 0.0625 / 0.0644 / 0.0664
     - mV
     - 200 ns at 125 C, IN at -160, 0, 160 mV
   * - Pedestal
     - -135.3 / -137.2 / -139.1
     - mV
     - IN at -160, 0, 160 mV
   * - Tracked level
     - 0.68 / 0.8226 / 0.9658
     - V
     - HOLD while tracking, IN at -160, 0, 160 mV
   * - Supply current
     - 272
     - uA
     - mean at the 25 ns test period with a 10 ns hold, reference included

The track response below is the gain of each tone of the track bench's multitone against the 10 MHz tone, with HOLD loaded by 30 fF. It falls through -3 dB at 733.3 MHz.

.. figure:: figures/sampler_sky130_track.svg

   Track response at tt

The held waveform below is the pedestal bench at tt. IN steps from -160 mV to 0 V and to +160 mV 5 ns into each hold, and each hold edge drops HOLD by the pedestal.

.. figure:: figures/sampler_sky130_held.svg

   Held waveform at tt

5. Crossings
------------

Each row bench was run once outside CI at the crossings of process, temperature, supply and passives, by `python tools/crossings.py --kit sky130` on commit 27f701c. The document "Sampler crossings, SKY130" gives every figure. The table below gives each row's worst figure over the crossings.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 48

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

6. Characterised figures
------------------------

The pedestal at IN of 0 V has a mean of -137.1 mV and a sigma of 0.449 mV over 40 mismatch samples at tt, from the run `taskset -c 0,1 signoff run signoff/sampler_sky130.toml on commit 27f701c`. It moves by -12.3 mV for each 100 mV of VDD, from `signoff sim signoff/sampler_sky130.toml pedestal --corner tt --samples 0 --at vdd=1.7,1.8,1.9` (pedestal supply sweep on commit 27f701c).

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
     - 137.1
     - 116
     - 73.07
     - 130.6
   * - ss_hot_low
     - 156.6
     - 132.8
     - 82.86
     - 145.9
   * - ss_cold_low
     - 112.2
     - 93.76
     - 61.67
     - 99.19
   * - ff_cold_high
     - 123.4
     - 105.3
     - 64.41
     - 108.7
   * - ff_hot_high
     - 173.6
     - 147.2
     - 91.94
     - 155.1

The table below gives the track-mode distortion of the 160 mV, 100 MHz segment of the linearity bench (everything but the fundamental, in dB of the fundamental), for the design and with the bootstrap capacitor cut to a quarter (the fault entry bootstrap_cap_quarter_distortion of that run, tests/faults/bootstrap_cap_quarter.patch applied).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Design (dB)
     - CB at a quarter (dB)
   * - tt
     - -46.6
     - -42.9
   * - ss_hot_low
     - -43.5
     - -39.4
   * - ss_cold_low
     - -48.8
     - -25.9
   * - ff_cold_high
     - -49.1
     - -46.9
   * - ff_hot_high
     - -45.6
     - -45.7

7. Area
-------

The table below gives the area of each cell's layout, as the sign-off LVS reads it.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Cell
     - Area (um2)
   * - follower
     - 468.52
   * - switch
     - 1133.6
   * - cap_array
     - 668.74
   * - sampler
     - 6930.3
