.. ----------------------------------------------------------------------
.. design_review.rst    Findings of the plan's design review
.. ----------------------------------------------------------------------

Design review findings
======================

1. Scope
--------

This table follows the findings of the design review of the probe sampler
plan, R1 to R14. Each row gives the failing case, its severity, the fix in
the plan or the reason for none, and the test or run that covers it in this
repository today. A row that names no test says "not covered yet". The
follower is built on both kits and the whole sampler on SKY130. The
extracted figures below come from `signoff run
signoff/sampler_sky130.toml` on the tree that holds this table.

2. Findings
-----------

The findings are listed below in the order of the review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The droop window runs into the next track phase, so droop reads the
       re-tracked pedestal (about 55 mV on SKY130) against 0.5 mV.
     - high
     - The droop bench gets its own clock with a hold of at least 220 ns and
       fails when TRACK rises inside the window.
     - benches/droop.sp holds for 240 ns and measures from 2 to 202 ns
       after the hold edge. tests/test_measure.py runs its measure lines
       with TRACK rising at 200 and 201.9 ns, which give no figure, and at
       202.1 ns, which gives one. Extracted worst 0.066 mV at ff_cold_high
       and 125 C
   * - R2
     - The NOR input sees the boosted switch gate, above the kit maximum.
     - high
     - The NOR input is fed through an NMOS with its gate on VDD or from the
       pull-down's control node; the stress bench fails any pair above the
       kit maximum.
     - The NOR takes GL through MLIM, an NMOS with its gate on VDD in a
       p-well of its own (Z), so GL stays below VDD. The stress bench
       (huetap/checks/stress.py) judges every pair; it fails on rail
       overshoots at clock edges, up to 2.070 V, which stand in
       signoff/pending
   * - R3
     - The bootstrap PMOS has no well of its own, and its junction is
       forward-biased by about 0.5 V at ss_hot_low.
     - high
     - A third n-well on CB's top plate outside the pocket, carried in the
       design record and the ring check.
     - MCH and MTOP sit in the CT well outside the pocket
       (tests/test_switch_layout.py), and LVS of the switch cell passes.
       The stress bench finds MCH's junction forward-biased by at most
       0.225 V, at ff_cold_high with IN at +160 mV
   * - R4
     - Halving the follower bias fails no row on SG13G2.
     - medium
     - spec:track_bandwidth catches it on SKY130 and an own bias check on
       SG13G2; the patch changes the mirror ratio in the writers.
     - On SKY130 the follower_bias_half fault, MB drawn with half its
       fingers by the writers, is caught by spec:track_bandwidth at
       328 MHz. The SG13G2 entry and the bias check are not written yet
   * - R5
     - The bandwidth bench can pass a failing bandwidth through its
       reference tone or its bracket.
     - medium
     - Reference at 10 MHz, failure outside the bracket, a check against an
       ideal RC, and two clock cycles before measuring.
     - benches/track.sp references the 10 MHz tone and runs two clock
       cycles first; huetap.measure.multitone fails a -3 dB point outside
       its tones (tests/test_measure.py). The ideal RC at 600.58 MHz reads
       599.25 MHz (tests/test_measure.py), and tools/bandwidth_bisection.py
       reads 981.11 MHz at tt against the multitone's 978.85 MHz
   * - R6
     - The feedthrough budget picks a T-switch that SKY130 bandwidth cannot
       afford.
     - medium
     - Couplings to HOLD are budgeted, and a T-switch is sized with both
       resistances in tau from the start.
     - huetap.sizing first sizes a single switch for the target, 4
       fingers, and estimates 1.83 fF of coupling to HOLD for it
       (``python -m huetap.sizing --kit sky130``). That is over the
       0.37 fF budget, so it sizes a T-switch: 8 fingers of
       3/0.15 um in each device, both resistances in tau and CB of 12 units
       on the combined gate load (tests/test_switch_sizing.py). The
       schematic reaches 668 MHz at ss_hot_low
   * - R7
     - The datasheet cannot be rebuilt before the sign-off run that feeds
       it.
     - medium
     - Figures are committed as a values file from a named run, and an own
       test compares them with report.json.
     - not covered yet (views not written)
   * - R8
     - SG13G2 extraction holds no well-to-substrate capacitance.
     - low
     - The sizing module adds an estimated well capacitance on SG13G2 as a
       stated margin.
     - The device sweep measures the kit's n-well to substrate diode, and
       huetap.sizing adds 15.8 fF on MF's well to the output node
       (``python -m huetap.sizing --kit sg13g2``). The
       well size in that estimate is held to the drawn well by
       tests/test_sizing.py
   * - R9
     - The switch's own straps use up the SG13G2 feedthrough allowance.
     - high
     - A budget of 0.35 fF on SG13G2 and 0.37 fF on SKY130, split into three
       estimated parts, with the straps on opposite sides of the gate.
     - Extracted couplings to HOLD against the sizing estimates: switch
       straps 0.13 fF through the T-switch (0.096 fF estimated), follower
       route 0.006 fF (0.050), substrate 0.551 fF (0.111). The substrate
       part is five times its estimate and the total is over the budget;
       the row still holds at -51.5 dB at ff_cold_high
   * - R10
     - A T-switch with its midpoint on VSS breaks droop at 125 C.
     - high
     - The midpoint is held near mid-range while holding, grounded for AC.
     - MSH ties the midpoint M to REF while holding; CREF follows S
       through MREF while tracking. Extracted droop is at most 0.066 mV at
       125 C for held inputs of -160, 0 and +160 mV
   * - R11
     - A T-switch added late costs SKY130 its bandwidth or its supply
       current.
     - high
     - The sizing module sizes the chosen topology from the start.
     - tests/test_switch_sizing.py holds the finger count to the fewest
       that meet 650 MHz with both resistances in tau, and CB to the fewest
       units for the boost fraction target
   * - R12
     - CI overruns 60 minutes on a two-core machine.
     - high
     - One multitone transient per corner, five linearity amplitudes in one
       transient, faults that rebuild only their own kit, and a timed
       two-core run at step 3.
     - A whole run of `signoff run signoff/sampler_sky130.toml` under
       `taskset -c 0,1` at commit 0d9babf, seven faults included, took
       9 min 1 s, which is 18.0 core-minutes against the 30 core-minute
       budget. Its spec step took 281 s and its faults 259 s. SG13G2 is not
       timed yet
   * - R13
     - The reference current is counted twice, which lets the follower
       current grow until the supply bench reads 320 uA.
     - medium
     - The supply row is the mean VDD current, and the sizing module counts
       the reference once.
     - tests/test_sizing.py checks that the supply estimate holds the
       reference once. benches/supply.sp reads the mean VDD current over
       one 220 ns cycle, at most 270 uA after extraction
   * - R14
     - HOLD is signed off unloaded, but the release 2 comparator's input
       and route hang on it, and 25 fF there takes an extracted sampler
       at 515 MHz below the 500 MHz row.
     - high
     - HOLD has a maximum external load of 30 fF. The sizing's track time
       constant and the follower bench carry it, and the sampler's track,
       gain and linearity benches must load HOLD with it.
     - huetap.sizing puts CL in the time constant (tests/test_sizing.py).
       In ``python -m huetap.sizing --kit sky130`` that moved the follower
       from 220 to 240 uA and its row from 670 to 700 MHz. The follower bench runs into CH and 30 fF. The sampler's
       track, gain and linearity benches load HOLD with 30 fF
