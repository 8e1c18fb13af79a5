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
follower is built on both kits, while the switch, the hold array and the
sampler are not built yet, so most rows are still open.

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
     - not covered yet (droop bench not written)
   * - R2
     - The NOR input sees the boosted switch gate, above the kit maximum.
     - high
     - The NOR input is fed through an NMOS with its gate on VDD or from the
       pull-down's control node; the stress bench fails any pair above the
       kit maximum.
     - not covered yet (switch and stress bench not built)
   * - R3
     - The bootstrap PMOS has no well of its own, and its junction is
       forward-biased by about 0.5 V at ss_hot_low.
     - high
     - A third n-well on CB's top plate outside the pocket, carried in the
       design record and the ring check.
     - not covered yet (switch not built)
   * - R4
     - Halving the follower bias fails no row on SG13G2.
     - medium
     - spec:track_bandwidth catches it on SKY130 and an own bias check on
       SG13G2; the patch changes the mirror ratio in the writers.
     - not covered yet (bias fault and bias check not written)
   * - R5
     - The bandwidth bench can pass a failing bandwidth through its
       reference tone or its bracket.
     - medium
     - Reference at 10 MHz, failure outside the bracket, a check against an
       ideal RC, and two clock cycles before measuring.
     - not covered yet (track bench not written)
   * - R6
     - The feedthrough budget picks a T-switch that SKY130 bandwidth cannot
       afford.
     - medium
     - Couplings to HOLD are budgeted, and a T-switch is sized with both
       resistances in tau from the start.
     - not covered yet (switch sizing not written)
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
     - not covered yet (switch not built)
   * - R10
     - A T-switch with its midpoint on VSS breaks droop at 125 C.
     - high
     - The midpoint is held near mid-range while holding, grounded for AC.
     - not covered yet (switch topology not chosen)
   * - R11
     - A T-switch added late costs SKY130 its bandwidth or its supply
       current.
     - high
     - The sizing module sizes the chosen topology from the start.
     - not covered yet (switch sizing not written)
   * - R12
     - CI overruns 60 minutes on a two-core machine.
     - high
     - One multitone transient per corner, five linearity amplitudes in one
       transient, faults that rebuild only their own kit, and a timed
       two-core run at step 3.
     - not covered yet (the two-core timing belongs to the whole sampler)
   * - R13
     - The reference current is counted twice, which lets the follower
       current grow until the supply bench reads 320 uA.
     - medium
     - The supply row is the mean VDD current, and the sizing module counts
       the reference once.
     - tests/test_sizing.py checks that the supply estimate holds the
       reference once; the supply bench is not written yet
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
       benches are not written yet and stand in signoff/pending
