.. ----------------------------------------------------------------------
.. sequencer.rst    Strobe sequencer datasheet
.. ----------------------------------------------------------------------

Strobe sequencer
================

1. Design
---------

The strobe sequencer places the sampler's hold edge at a programmed delay
after the aggressor trigger and moves that delay by 100 ps from one step to
the next, so that a waveform repeating every test period is rebuilt in
equivalent time. It is a testbench part, built from XSPICE digital models in
ngspice (benches/sequencer.cir), and it is never part of a signed-off block.
A Verilog copy of the same gates and delays (benches/sequencer.v) runs in
Icarus Verilog with its own testbench (benches/sequencer_tb.v), and both read
the same stimulus file.

Each rising edge of CLK gives TRIG one gate delay later. TRIG starts a strobe
pulse exactly one hold time (10 ns) wide, which passes a delay line of nine
binary-weighted stages. TRACK is the inverted output of the line, so it falls
at TRIG + t0 + k x 100 ps for step code k and rises one hold time later. Each
stage steers the pulse into its direct or its delayed path at its input, and
both paths pass one AND gate, one buffer and the OR gate that joins them, so
t0 is the same at every code. Every gate has a delay of 10 ps for both edges,
and t0 is 30 gate delays, 300 ps.

A trial counter counts test periods, and the step counter advances once every
N of them (the parameter trials). Both change on TRACK's rise, when the strobe
pulse has left the line and no path holds an edge, and the step counter wraps
to 0 after its top code. RESET clears both counters, and the first TRACK fall
after RESET is step 0. RESET should fall while TRACK is high, which the
stimulus files do by releasing it at a CLK rise. TRIG and TRACK leave the
subcircuit through dac bridges with 100 ps edges at the supply given by vdd.

2. Ports and parameters
-----------------------

The subcircuit sequencer has the ports in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Port
     - Direction
     - Function
   * - CLK
     - digital input
     - Test-period clock, one rising edge a period, from a d_source file. It must stay high for longer than the hold time.
   * - RESET
     - digital input
     - Clears both counters while high
   * - TRIG
     - analog output
     - Aggressor trigger, 10 ps after each CLK rise, 0 V to vdd
   * - TRACK
     - analog output
     - To the sampler. It falls at the strobe instant and rises 10 ns later, 0 V to vdd.
   * - TRIG_DIGITAL, TRACK_DIGITAL
     - digital output
     - The same two signals before their dac bridges
   * - STEP0 to STEP8
     - digital output
     - Step code, least significant bit first

It takes the parameters in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - Parameter
     - Default
     - Function
   * - vdd
     - 1.8
     - High level of TRIG and TRACK (V)
   * - top
     - 63
     - Top code, after which the step counter wraps to 0 (at most 511)
   * - trials
     - 1
     - Test periods for each step, N (1 to 512)
   * - hold
     - 10n
     - Width of the strobe pulse, the time for which TRACK is low (s)

3. Delay line
-------------

The stages of the delay line are given in the table below. A stage adds its
weight when its step bit is high, and 30 ps through its direct path otherwise.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Stage
     - Select
     - Weight
     - Delayed path
   * - 0
     - STEP0
     - 100 ps
     - 130 ps
   * - 1
     - STEP1
     - 200 ps
     - 230 ps
   * - 2
     - STEP2
     - 400 ps
     - 430 ps
   * - 3
     - STEP3
     - 800 ps
     - 830 ps
   * - 4
     - STEP4
     - 1.6 ns
     - 1.63 ns
   * - 5
     - STEP5
     - 3.2 ns
     - 3.23 ns
   * - 6
     - STEP6
     - 6.4 ns
     - 6.43 ns
   * - 7
     - STEP7
     - 12.8 ns
     - 12.83 ns
   * - 8
     - STEP8
     - 25.6 ns
     - 25.63 ns

The top code and the test period are chosen together. Every strobe, the
10 ns hold and at least 5 ns of tracking must fit before the next TRIG, so the
period must be at least t0 + top x 100 ps + 15 ns. A 25 ns period reaches code
63, which the rebuild bench uses, and a 70 ns period reaches code 511.

4. Verification
---------------

4.1 Edge comparison
~~~~~~~~~~~~~~~~~~~

`make sequencer` runs the two digital benches in the table below in XSPICE
and the Icarus copy on the same stimulus files, and compares every edge of
TRIG, TRACK and each step bit. It fails on a missing or extra edge and on two
matched edges more than 1 ps apart. The stimulus files are written by
tools/sequencer_stimulus.py. The figures below are from `make sequencer` on
commit 5bedda2, whose sequencer files are those of commit 79ed358.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 12 14 12 12 12

   * - Bench
     - N
     - Top code
     - Period
     - Periods
     - TRIG edges
     - TRACK edges
     - Largest difference
   * - sequencer_n1
     - 1
     - 511
     - 70 ns
     - 2 + 520
     - 1043
     - 1042
     - 0.001 ps
   * - sequencer_n3
     - 3
     - 150
     - 35 ns
     - 2 + 480
     - 963
     - 962
     - 0.001 ps

Both benches pass the step counter through its wrap to 0. The n1 bench
reaches every code up to 511, and the n3 bench reaches bit 7 and wraps at a
top code that is not one less than a power of two. The remaining 0.001 ps is
ngspice's truncation of its VCD times to the femtosecond, which the
comparison allows for.

4.2 Step linearity
~~~~~~~~~~~~~~~~~~

The same make target reads the n1 XSPICE run. For every code from 0 to 511 it
takes the TRACK fall less the TRIG rise of its period, and it fails when a
step is more than 2 ps off 100 ps or the span from code 0 to code 511 is more
than 0.5 % off 51.1 ns. The results of the run of Section 4.1 are given in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Measured
     - Hand figure
   * - t0, delay at code 0
     - 300.000 ps
     - 300 ps (30 gates of 10 ps)
   * - Largest step error
     - +0.001 ps (code 478)
     - 0
   * - Span, code 0 to code 511
     - 51100.000 ps
     - 51100 ps

tests/test_sequencer.py compares the delay at code 300 with the hand figure
t0 + 300 x 100 ps, within 2 ps, on the real n1 run.

4.3 Stage-swap fault
~~~~~~~~~~~~~~~~~~~~

The fault tests/faults/sequencer_stage_swap.patch swaps the weights of the
two top stages of the XSPICE sequencer. tests/test_sequencer.py applies it to
a copy of benches/ and runs the checks of Sections 4.1 and 4.2 on the copy.
Both fail. The step linearity reads steps of 12900 ps at code 128, -25500 ps
at code 256 and 12900 ps at code 384, and the n1 and n3 edge comparisons fail
on TRACK and on the step bits.

4.4 Known limits of the copy
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Where a flip-flop's data or RESET changes on the same picosecond as the
clock, XSPICE orders the two events by the rounding of its floating-point
times and Icarus takes the new value. Such stimuli give different edges in
the two copies. The stimulus files release RESET at a CLK rise, 10.31 ns from
any rise of TRACK, so they never tie. A d_source file whose first line after
time 0 lies within 100 ps of it stops XSPICE's source without a message. The
Icarus testbench rejects such a file.

5. Rebuild bench
----------------

5.1 Bench
~~~~~~~~~

benches/rebuild.sp drives the extracted sampler with a subpeak of 100 mV
peak, 200 ps rise and 2 ns decay, which starts 1.5 ns after each TRIG and
repeats every 25 ns test period. The sequencer steps the strobe over 64 codes
(6.4 ns) with N of 1. Two clocked periods charge the bootstrap capacitor, and
in the third the sequencer's TRACK is held high through an OR gate of the
bench, so HOLD tracks the input over a whole period. That tracked HOLD is the
reference. The 64 step periods follow, and each held value is read 5 ns after
its hold edge.

TRACK at the sampler pin and a copy of TRIG leave the bench through
identical dac bridges, and the post script huetap.measure.rebuild times the
strobe from their crossings at half the supply. It fails when the reference
HOLD, 1.4 ns after its TRIG, is more than 2 mV off the follower output. It
then fits the held values to the reference at the strobe instants by least
squares, with an offset, a gain and an aperture delay, and prints the
residual, the gain and the delay. The rows rebuild_residual (at most 1 mV
rms) and rebuild_gain (0.97 to 1.03) of each kit's configuration hold them at
every locked corner.

5.2 Results
~~~~~~~~~~~

The table below gives the figures of the rebuild bench in the sign-off runs
`taskset -c 0,1 signoff run signoff/sampler_sky130.toml` and
`taskset -c 2,3 signoff run signoff/sampler_sg13g2.toml` on commit 79ed358.
The pedestal is the fitted held level less the reference at the quiet
level. The strobe delay at code 0 reads 310 ps at every corner, the 300 ps of
the sequencer and the 10 ps of the bench's OR gate.

.. list-table::
   :header-rows: 1
   :widths: 16 18 16 14 18 18

   * - Kit
     - Corner
     - Residual (mV)
     - Gain
     - Delay (ps)
     - Pedestal (mV)
   * - SKY130
     - tt
     - 0.171
     - 0.9768
     - 138.8
     - -134.0
   * - SKY130
     - ss_hot_low
     - 0.215
     - 0.9807
     - 184.7
     - -103.0
   * - SKY130
     - ss_cold_low
     - 0.274
     - 0.9795
     - 199.3
     - -97.8
   * - SKY130
     - ff_cold_high
     - 0.182
     - 0.9684
     - 107.7
     - -173.0
   * - SKY130
     - ff_hot_high
     - 0.343
     - 0.9366
     - 113.1
     - -177.8
   * - SG13G2
     - tt
     - 0.114
     - 0.9642
     - 99.2
     - -67.9
   * - SG13G2
     - ss_hot_low
     - 0.120
     - 0.9655
     - 147.3
     - -55.5
   * - SG13G2
     - ss_cold_low
     - 0.168
     - 0.9658
     - 146.4
     - -53.5
   * - SG13G2
     - ff_cold_high
     - 0.165
     - 0.9594
     - 67.8
     - -83.4
   * - SG13G2
     - ff_hot_high
     - 0.283
     - 0.9394
     - 68.8
     - -86.7

The residual row holds at every corner of both kits. The gain row is missed
at ff_cold_high and ff_hot_high on SKY130 and at every corner on SG13G2, and
signoff/pending lists both misses. The reference check read at most 0.002 mV
on SKY130 and 0.003 mV on SG13G2. At tt the fitted pedestal agrees with the
pedestal bench's run at IN of 0 V on the same commit, -135.1 mV on SKY130 and
-68.4 mV on SG13G2.

The plot below shows the rebuilt waveform of SKY130 at tt against its
reference, each as its change from code 0. It is written by
`build/venv/bin/python tools/rebuild_figure.py --kit sky130 --corner tt
--points build/signoff/sampler_sky130/spec/rebuild/tt/rebuild_points.csv
--out doc/figures/sequencer_rebuild_sky130.svg` from the run above.

.. image:: figures/sequencer_rebuild_sky130.svg

5.3 Gain below the row
~~~~~~~~~~~~~~~~~~~~~~

The held value depends on how far IN has moved since the track phase began,
and not only on IN at the strobe. Runs of the bench's deck at ff_hot_high,
at reltol=1e-5 before the bench's tolerance was set, with IN as a DC level, as a 50 mV pulse that rises 1 ns after TRIG, inside
the track phase, and as one that rises 9 ns after TRIG, inside the hold, gave
the gains in the table below, each the change of the held value over the
change of the tracked reference.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Input
     - SKY130
     - SG13G2
   * - DC, 0 V and 50 mV
     - 0.986
     - 0.976
   * - 50 mV rising inside the hold
     - 0.986
     - 0.976
   * - 50 mV rising inside the track phase
     - 0.954
     - 0.951

The subpeak always moves inside the track phase, so its fitted gain carries
this dependence. The design review gives the runs and what remains to be
traced.

6. Run time
-----------

The rebuild bench runs once at each locked corner. In the runs of Section
5.2, each on two cores of its own, its five runs took the times in the table
below, read from the run folders' file times. Each run had a core to itself,
so its time is taken as CPU time. One test period of 25 ns is the run time
over the 67.6 periods of the transient.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Kit
     - Runs
     - One run, least to most
     - One test period
   * - SKY130
     - 5.0 core-minutes
     - 51 to 75 s
     - 0.75 to 1.11 s
   * - SG13G2
     - 7.5 core-minutes
     - 84 to 98 s
     - 1.24 to 1.45 s

With the bench, the whole SKY130 run took 31.1 core-minutes and the whole
SG13G2 run 51.3, against the budget of 30. signoff/pending lists both.
