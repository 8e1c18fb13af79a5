.. ----------------------------------------------------------------------
.. design_review.rst    Findings of the plan's design review
.. ----------------------------------------------------------------------

Design review findings
======================

1. Scope
--------

This table follows the findings of the design review of the probe sampler
plan, R1 to R14, of its review of the first SKY130 sampler, R15 to R19,
of its review of the SKY130 repair, R20 to R23, of its review of the sequencer
plan, R24 to R28, of its review of both samplers, R29 to R33, of the
supply current at the test period, R39, and of TRACK at power-up, R40.
Each row gives the failing case, its severity, the fix in the plan or the
reason for none, and the test or run that covers it in this repository
today. A row that names no test says "not covered yet". The whole sampler
is built on both kits. The extracted SKY130 figures below come from
`taskset -c 0,1 signoff run signoff/sampler_sky130.toml` on commit
9716708, the extracted SG13G2 figures from
`taskset -c 2,3 signoff run signoff/sampler_sg13g2.toml` on commit
86322a7, and the stress figures from `make stress`. Sections 2 to 7
keep the figures of those runs. Section 8 covers the stretch rows, the
crossings and the characterised figures, and Section 10 the repair of
both samplers, which added a CREF unit on SG13G2 and moved two pins,
and Section 11 the strobe sequencer and the rebuild bench, each from the
runs that it names.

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
       202.1 ns, which gives one. Extracted worst 0.068 mV at ff_cold_high
       and 125 C
   * - R2
     - The NOR input sees the boosted switch gate, above the kit maximum.
     - high
     - The NOR input is fed through an NMOS with its gate on VDD or from the
       pull-down's control node; the stress bench fails any pair above the
       kit maximum.
     - MBOT is driven by an inverter of GL (MNP2 and MNN2), which takes
       GL through MLIM, an NMOS with its gate on VDD in a p-well of its
       own (Z), so the inverter's input stays below VDD. The NOR with the
       delayed TRACK was dropped because it let BOT float below VSS at the
       track edge (Section 3). The stress bench (huetap/checks/stress.py)
       judges every pair. It fails 43 pairs on rail overshoots at clock
       edges, up to 2.048 V, which stand in signoff/pending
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
       327.7 MHz. On SG13G2 the same patch is caught by the row
       follower_bias of the bias check (huetap/checks/bias.py,
       tests/test_bias.py) at 52.6 to 55.3 % against 20 %. The follower now
       takes 220 uA on SG13G2 (Section 7), so the halved bias also takes
       the track bandwidth to 439.7 MHz at ss_hot_low (`signoff sim
       signoff/sampler_sg13g2.toml track --corner ss_hot_low` with the
       patch applied), which the row would catch as well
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
     - huetap.sizing first sizes a single switch for the target and
       estimates its coupling to HOLD (``python -m huetap.sizing --kit
       sky130``). On SKY130 that switch takes the kit's largest count of 8
       fingers and 4.16 fF, over the 0.37 fF budget, so a T-switch is
       sized: 8 fingers of 3/0.15 um in each device, both resistances in
       tau and CB of 12 units on the combined gate load
       (tests/test_switch_sizing.py). The schematic reaches 674.0 MHz at
       ss_hot_low. On SG13G2 the single switch takes 3 fingers and
       0.85 fF against 0.35 fF, and the T-switch 6 fingers of 2/0.13 um
       with CB of 8 units
   * - R7
     - The datasheet cannot be rebuilt before the sign-off run that feeds
       it.
     - medium
     - Figures are committed as a values file from a named run, and an own
       test compares them with report.json.
     - views/KIT/values.json holds the figures of one named sign-off run
       and of a pedestal run at tt. `make` builds the Verilog-A model and
       the datasheet from it, and the rebuilt check holds both. After
       `signoff run`, huetap.checks.figures fails when a committed figure
       is missing or has moved past its tolerance (tests/test_figures.py).
       Section 9 gives the runs
   * - R8
     - SG13G2 extraction holds no well-to-substrate capacitance.
     - low
     - The sizing module adds an estimated well capacitance on SG13G2 as a
       stated margin.
     - The device sweep measures the kit's n-well to substrate diode, and
       huetap.sizing adds 17.0 fF on MF's well of 11 fingers to the
       output node
       (``python -m huetap.sizing --kit sg13g2``). The
       well size in that estimate is held to the drawn well by
       tests/test_sizing.py
   * - R9
     - The switch's own straps use up the SG13G2 feedthrough allowance.
     - high
     - A budget of 0.35 fF on SG13G2 and 0.37 fF on SKY130, split into three
       estimated parts, with the straps on opposite sides of the gate.
     - The spec row hold_coupling, read from the extracted sampler by
       huetap.measure.coupling, holds the total to the kit's budget at
       every corner. On SKY130 it reads 0.312 fF at ff_cold_high
       (Section 4), and the feedthrough row holds at -59.5 dB. On SG13G2
       it reads 0.531 fF against 0.35 fF, a listed miss whose cause is
       Magic's model of TopMetal1 (Section 7.4), and the feedthrough row
       holds at -52.9 dB
   * - R10
     - A T-switch with its midpoint on VSS breaks droop at 125 C.
     - high
     - The midpoint is held near mid-range while holding, grounded for AC.
     - MSH ties the midpoint M to REF while holding; CREF follows S
       through MREF while tracking. Extracted droop is at most 0.068 mV at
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
     - Whole runs under `taskset` on two cores each, seven faults and the
       60 mismatch samples included, measured by /usr/bin/time. SKY130 on
       commit 9716708 took 8 min 31 s and 16.1 core-minutes of CPU (spec
       394 s, faults 117 s). SG13G2 on commit 86322a7 took 14 min 2 s and
       27.5 core-minutes (spec 702 s, faults 140 s), against the 30
       core-minute budget. The SG13G2 spec step costs more because each
       of its transients runs the PSP models
   * - R13
     - The reference current is counted twice, which lets the follower
       current grow until the supply bench reads 320 uA.
     - medium
     - The supply row is the mean VDD current, and the sizing module counts
       the reference once.
     - tests/test_sizing.py checks that the supply estimate holds the
       reference once. benches/supply.sp reads the mean VDD current over
       four 25 ns test periods with a 10 ns hold (R39)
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
       from 220 to 240 uA and its row from 670 to 700 MHz. The follower
       bench runs into CH and 30 fF. The sampler's track, gain and
       linearity benches load HOLD with 30 fF on both kits
   * - R15
     - The gate-to-bulk exception passes a limit that SG13G2 states.
     - high
     - The stress limit is the kit's stated maximum, read from its model
       files, and the exception applies only where the kit states none. On
       SG13G2 the switch body follows CB's bottom plate.
     - huetap.checks.stress reads VGS_MAX to VSB_MAX from the cards that
       the kit names (tests/test_stress.py) and judges every pair against
       its own limit. On SG13G2 each pair of both LV devices reads 1.6 V,
       the switch body sits on BOT, and the gate-to-bulk pair of MS1 and
       MS2 is judged over the whole run. `make stress` passes there, the
       worst pair XMNP2 drain to source at 1.405 V and the worst forward
       bias 0.207 V (Section 7.5). On SKY130 every pair is judged against
       1.98 V, as the models state no limit for the 1.8 V devices
   * - R16
     - The kit's LVS of an isolated NMOS is fragile on SG13G2.
     - medium
     - The pocket stays, drawn and netlisted in the kit's isolation-box
       convention, with a 'tool:' row and an own check where LVS fails.
     - Every NMOS of the SG13G2 switch sits in a p-well of the pocket over
       nBuLay inside the n-well ring, netlisted with its bulk on the
       p-well's net. The command's LVS matches the switch and the sampler
       with the pocket drawn, so no 'tool:' row is needed
   * - R17
     - The schematic and the hand sizing overstate the extracted bandwidth.
     - medium
     - The schematic netlists carry the drawn junctions, and the sizing
       counts the same junctions.
     - huetap.junctions gives the netlists and the sizing the same areas
       and perimeters, and they agree with Magic's on every net of the
       sampler. Junctions explain only about 40 MHz of the gap, so the
       sizing also adds the extracted wiring of the kit table (Section 5).
       tests/test_sizing.py holds the hand figure within 10 % of the
       extracted one and, without wiring, of the schematic one, on both
       kits. On SG13G2 the hand figure is 656.8 MHz against 653.2 MHz
       extracted, and 735.4 MHz without wiring against 721.5 MHz on the
       schematic
   * - R18
     - The pedestal follows the probe's own supply.
     - medium
     - The design record states the pedestal and its change per 100 mV of
       VDD, and the pedestal bench prints its mean.
     - The pedestal bench prints the pedestal at three held inputs, and the
       row pedestal_spread takes it over 40 samples. The design record
       carries -135.1 mV at tt and -11.9 mV per 100 mV of VDD on SKY130,
       and -68.6 mV and -7.6 mV on SG13G2, from the runs that Section 8.1
       names. tests/test_characterised.py holds the hand figures within
       35 % of them
   * - R19
     - The extracted coupling to HOLD is twice its budget.
     - medium
     - CH over the pocket and HOLD's route over VSS metal, with each budget
       part reported from the extracted netlist.
     - CH sits over the pocket and HOLD rises to it from MS2's middle bar.
       The spec row hold_coupling holds the extracted total to 0.37 fF on
       SKY130 and reads 0.312 fF at ff_cold_high (Section 4,
       tests/test_coupling.py). On SG13G2 each part is reported against
       its estimate (Section 7.4)
   * - R20
     - The supply row fails over mismatch. With the follower at 260 uA, 30
       mismatch samples at ff_hot_high read 277.0 to 306.8 uA, five of them
       over 300 uA, while the nominal corner read 291.1 uA.
     - high
     - Two locked rows hold the track bandwidth at ss_hot_low and the
       supply current at ff_hot_high over 30 fixed-seed samples each. The
       bias mirror is sized for matching from the kit's mismatch data.
     - huetap.sizing takes the mirror's length from a scan of 0.5 to
       2.0 um (Section 6). MR and MB are now drawn at L 1.5 um. Over 30
       samples the supply reads 278.7 to 289.0 uA (sigma 2.57 uA) and the
       track bandwidth 539.3 to 552.4 MHz (sigma 3.23 MHz), both rows
       met. The hand sigmas, 2.43 uA and 3.00 MHz, are held within 40 %
       of the samples of commit f64f22e by tests/test_sizing.py. On
       SG13G2 the samples read 244.9 to 255.9 uA (sigma 2.59 uA) and
       644.5 to 665.7 MHz (sigma 4.90 MHz) against hand sigmas of 2.60 uA
       and 3.4 MHz
   * - R21
     - The coupling report exits at any corner whose name the kit table
       does not list, so an added corner fails the hold_coupling row.
     - medium
     - The MIM skew is read from the corner that signoff hands the
       command, and the command fails plainly when none can be read.
     - huetap.measure.coupling reads the capacitor corner from the model
       header ($SIGNOFF_HEADER) and fails on a header that names none or
       two. tests/test_coupling.py runs a corner of an unlisted name, each
       skew of both kits and the failing headers
   * - R22
     - The stress bench's 50 ps largest step on 100 ps edges reads the
       overshoot low.
     - medium
     - The largest step is a twentieth of the clock edge time, and the
       listed figure is the one at that step.
     - huetap.checks.stress sets its step from the edge and fails a
       waveform with a longer step (tests/test_stress.py). At 5 ps it reads
       2.048 V where 50 ps read 1.996 V on the same pair (Section 3)
   * - R23
     - The hand bandwidth is calibrated on the extraction that it predicts.
     - low
     - The wiring table is a calibration, refreshed with the floorplan,
       and the path without it stays within 10 % of the schematic.
     - The kit table's wiring was read again from the sampler with the
       longer mirror (S from 47.7 to 49.9 fF). tests/test_sizing.py holds
       the path without wiring within 10 % of the schematic's 674.0 MHz
       and the path with it within 10 % of the extracted 546.1 MHz
   * - R24
     - The sizing rule fills the supply budget again, because it spends
       whatever the estimate leaves on follower current and keeps no
       margin for mismatch.
     - high
     - The supply target is 300 uA less three sigma of the supply current
       at ff_hot_high, the bandwidth target carries three sigma at
       ss_hot_low, and a sizing test fails when either margin is negative.
     - huetap.sizing adds three sigma of the follower current to the
       supply estimate and takes three sigma off the bandwidth, and
       tests/test_sizing.py fails on a negative margin on both kits. On
       SKY130 the supply estimate is 289.7 uA with 7.3 uA for three sigma,
       3.0 uA inside the row, and the sampler's hand path less three sigma
       is 561 MHz at ss_hot_low (Section 6)
   * - R25
     - The rebuild reference never charges the bootstrap capacitor, so its
       tracked HOLD sits below the follower output.
     - high
     - The reference clocks TRACK for two full periods before it holds it
       high, and the bench fails when the reference HOLD before the first
       subpeak is more than 2 mV off the follower output.
     - benches/rebuild.sp clocks two periods before its reference period.
       huetap.measure.rebuild fails past 2 mV, and tests/test_rebuild.py
       passes 1.9 mV and fails 2.1 mV and an uncharged 3 mV. The extracted
       reference read at most 0.003 mV (Section 11.2)
   * - R26
     - An adc bridge on CLK moves the digital edge from period to period,
       which Icarus does not, so a 1 ps comparison fails.
     - high
     - CLK and RESET come from one stimulus file that d_source and the
       Icarus testbench both read, and the analog TRACK is timed against a
       copy of TRIG through an identical dac bridge.
     - The sequencer benches and benches/sequencer_tb.v read the same
       files. huetap.checks.sequencer compares every edge within 1 ps, and
       tests/test_sequencer.py fails an edge moved by 2 ps. The largest
       difference read 0.001 ps (Section 11.1)
   * - R27
     - The delay line spans twice the test period, and no check reaches
       its top stages.
     - medium
     - The top code and the period are chosen together, the counters change
       on TRACK's rise, the linearity is judged on every code up to 511 in
       a digital run, and a fault swaps the top two stages.
     - The n1 bench runs codes 0 to 511 on a 70 ns period. The stage-swap
       fault fails both the edge comparison and the step linearity
       (Section 11.1)
   * - R28
     - The transition search cannot run every trial at transistor level
       within the budget.
     - high
     - Each step is sampled once at transistor level, and the trials run
       on the comparator alone. The cost of one test period is timed first.
     - One 25 ns test period of the extracted sampler costs 0.75 to 1.11 s
       on SKY130 and 1.24 to 1.45 s on SG13G2 (Section 11.3). The search
       itself is not built
   * - R29
     - SG13G2 droop has no margin over mismatch. Over 30 samples at
       ff_cold_high and 125 C the largest droop reads a mean of 0.432 mV
       and a sigma of 0.024 mV, 0.505 mV at three sigma, while the nominal
       corner reads 0.426 mV.
     - high
     - The locked row hold_droop_mismatch judges the mean plus three sigma
       of 30 samples, the droop bench prints its largest droop once a
       run, and the sizing keeps three sigma of margin on an estimate
       from the leakage paths.
     - tools/leakage_paths.py traces the paths (Section 10.1), and
       huetap.sizing sizes CREF on them. CREF went from 2 to 3 units, and
       the 30 samples read a mean of 0.114 mV, a sigma of 0.019 mV and
       0.172 mV at three sigma. tests/test_droop.py fails on a negative
       margin, and tests/test_characterised.py holds the hand mean and
       sigma within a factor of two of the samples
   * - R30
     - The gain spread cannot see the bootstrap fault. With CB at a
       quarter the SKY130 spread stays within 0.072 dB while the
       distortion rises to -26.0 dB at ss_cold_low.
     - medium
     - The locked row track_distortion holds the distortion at -40 dB or
       less, and a third fault entry must fail it. The gain_deviation
       entry stays in as a listed miss.
     - The fault entry bootstrap_cap_quarter_distortion fails
       spec:track_distortion on both kits (Section 10.2).
       tests/test_measure.py reads harmonics placed 0.1 dB either side of
       -40 dB and a square-law bench in ngspice
   * - R31
     - No fixed input pair reads the held level on SG13G2.
     - high
     - The comparator stores its offset on input capacitors.
     - Not covered yet. It belongs to the comparator, which is not built
   * - R32
     - The rebuild bench's period cannot hold its own track time.
     - medium
     - The track time is at least 5 ns, so t0 is at most 3.7 ns.
     - t0 reads 310 ps at the sampler pin, and the strobe of code 63 leaves
       8.4 ns of tracking before the next TRIG
   * - R33
     - The LEF hides HOLD and SUB inside its obstructions, so a router
       cannot reach them, and the sign-off lef item judges coverage only.
     - medium
     - Every pin reaches the boundary on its own layer or is open from
       above, and an own test of the LEF fails on a pin with no access.
     - HOLD is pinned on CH's top plate, the block's uppermost metal, and
       SUB on the guard ring's first metal with a stub to the boundary.
       huetap.checks.lef_access fails on a pin with no access, and
       tests/test_lef_access.py runs it on its own cases and on the
       committed LEF of both kits
   * - R39
     - The supply bench averaged 220 ns and hid 307 uA at the test
       period.
     - high
     - MNC2 opens MNP2 while tracking, and the follower takes 240 uA.
     - Supply rows at the test period, at most 281.6 uA (run of 27f701c)
   * - R40
     - Held in track from power-up, the SKY130 switch can stay open
       until TRACK falls, as CB charges only in hold.
     - low
     - The datasheet's TRACK row asks for one hold after power-up.
     - tests/test_datasheet.py checks that row. No bench starts in track.

3. Stress at the clock edges
----------------------------

The stress bench first failed 61 pairs, all at the TRACK edges and all at
the fast corners. The worst was MXP and MXS gate to drain, 2.070 V at
ff_cold_high with IN at -160 mV. Timelines of the worst cases give the
causes in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Nodes
     - Cause
   * - BOT, and X through MXS, below VSS as tracking starts
     - The NOR released BOT when the delayed TRACK rose, after MTOP had
       begun to move CB's charge onto G but before G turned MBIN on. BOT
       was held by nothing, and CB pulled it to -0.08 V as CT fell.
   * - X, TRACKB, TRACKD and NR past a rail
     - A sharp input edge couples through gate-drain overlap into an output
       still held at a rail. The kick is the coupling times the input slope
       times the holding resistance, which widths do not change to first
       order.
   * - CT above VDD at the hold edge
     - G reaches VSS while BOT still floats at 0.2 to 0.3 V, because MBOT
       turns on late, so CT sits at BOT plus the stored 1.76 V.
   * - GL, NR and CT ringing
     - Nodes with time constants of a few picoseconds ring at the 30 to
       50 ps steps of the trapezoidal integration. A run with gear
       integration still failed 61 pairs, so most of the overshoot is
       physical.

Each attempt below was run with `make stress` on the schematic. The track
bandwidth is the schematic's multitone figure at ss_hot_low, 739.4 MHz
before any attempt, and the extracted figure where a layout was run.

.. list-table::
   :header-rows: 1
   :widths: 8 50 12 12 18

   * - Attempt
     - Change
     - Pairs
     - Worst
     - Track bandwidth
   * - 1
     - Sizes only: MBOT at 8 fingers, MTOP at 1, both, a slower MXS or a
       weaker MIP2
     - 61 to 63
     - 2.061 to 2.370 V
     - not run
   * - 2
     - A later BOT release, by a slow TRACKD or a weak MNN1
     - 61
     - 2.208 to 2.267 V
     - not run
   * - 3
     - BOT released on GL alone, with the NOR's TRACKD inputs tied off
     - 57
     - 2.061 V
     - not run
   * - 4
     - The delayed-TRACK inverter and the NOR's TRACKD half removed, so
       that MBOT follows an inverter of GL, with MTOP at 1 finger
     - 43
     - 2.043 V
     - 740.6 MHz schematic, 512.9 MHz extracted

The fourth attempt is kept. It removes the BOT dip, so the largest
remaining overshoots are kicks at the TRACK edges. The 43 pairs are kicks
of 10 to 70 mV past a rail on 100 ps edges, and a stage that holds a rail
within the 0.5 mV to which the bench judges would need edges of several
nanoseconds or picofarads on every node. The row stays listed.

The bench's largest step was 50 ps at first, which under-samples the
100 ps edges. It is now set from the edge time, a twentieth of it (5 ps),
and the bench fails a waveform file with a longer step. On the sampler of
this table the same 43 pairs fail. The worst is XMNP2 drain to source,
2.048 V at ff_cold_high with IN at +160 mV as TRACK falls, which the 50 ps
step read as 1.996 V. At 50 ps the worst pair had been XMXS drain to
source and XMTOP gate to drain at 2.041 V, and a further halving of the
step to 2.5 ps adds 2 mV. The largest junction forward bias is 0.238 V, on
XMLIM at ss_hot_low with IN at +160 mV.

4. Coupling to HOLD
-------------------

The three parts of the coupling budget are read from the extracted sampler
by huetap.measure.coupling, the report behind the spec row hold_coupling.
The straps reach HOLD through the divider of CREF at the corner's MIM skew.
The table below gives each part at ff_cold_high, the low-capacitance
corner, against the sizing's estimate. The earlier floorplan is the
sampler with CH beside the pocket and the stress fix of Section 3, read
from a `signoff run --only drc,lvs,pex,spec` of commit f5f9798 with that
fix applied. The later column is the two-core run of commit 9716708. The
estimates are those of the sizing on the tree of this table, with the
strap figure extracted at the drawn switch's strips.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18

   * - Part
     - Estimate
     - CH beside the pocket
     - CH over the pocket
   * - Switch straps through CREF
     - 0.137 fF
     - 0.151 fF
     - 0.151 fF
   * - Follower route, S and IN to HOLD
     - 0.050 fF
     - 0.006 fF
     - 0.026 fF
   * - Substrate, SUB to HOLD
     - 0.111 fF
     - 0.541 fF
     - 0.135 fF
   * - Total, budget 0.37 fF
     - 0.298 fF
     - 0.698 fF
     - 0.312 fF

Two parts still exceed their estimates. The straps' extracted S to M and M
to HOLD capacitances are 4.31 and 4.24 fF, against 4.00 fF from the line
pairs of tools/coupling_lines.py at the drawn strips. The line pairs had
been drawn at older strip widths and spacings, which gave 3.34 fF, and the
metal1 bars and the middle bar of each device add the rest. The substrate part
comes from Magic's model rather than from any exposed wire. A metal4 line
5 um inside a grounded metal3 plate extracts about 10 aF per micrometre of
edge to the substrate. The same holds over the pocket, because Magic draws
a p-well only around diffusion and taps, so bare pocket counts as
substrate. CH's top-plate sheet alone gives about 0.07 fF this way. HOLD
to SUB read 0.191 fF with HOLD's landing one track beside MS2, over bare
pocket, and 0.129 fF with it over MS2's own diffusion, both before the
stress fix moved the switch's devices.

The feedthrough row gives a second calculation. With CH at 225 fF at the
low corner and 31 fF of wiring and junctions on HOLD, 0.312 fF gives
-58.3 dB against the simulated -59.5 dB. On the earlier floorplan 0.698 fF
gave -51.4 dB against -51.5 dB. The units of CH are now spaced by the
plates' own spacing, because TOP lands from below and no strap passes
between them, which took the total from 0.321 to 0.312 fF.

5. Track bandwidth at ss_hot_low
--------------------------------

The table below gives the hand, schematic and extracted track bandwidth at
ss_hot_low for each step of this repair. The hand figure is the sizing's
path figure, the schematic figure is `signoff sim
signoff/sampler_sky130.toml track --schematic --corner ss_hot_low`, and
the extracted figure is the spec item track_bandwidth. The first row
comes from the CI run of commit f5f9798, the second and third from runs of
that commit with the junctions, and then the floorplan and stress fix,
applied, the fourth from the CI run of commit aa12548, and the last from
commit f64f22e.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Design
     - Hand
     - Schematic
     - Extracted
   * - First sampler, no junctions
     - 660.0 MHz
     - 667.9 MHz
     - 512.6 MHz
   * - Junctions in netlists and sizing
     - 657.9 MHz
     - 627.9 MHz
     - 512.6 MHz
   * - CH over the pocket, stress fix
     - not run
     - not run
     - 505.3 MHz
   * - Follower at 260 uA, wiring in the sizing
     - 576.0 MHz
     - 664.5 MHz
     - 534.1 MHz
   * - Mirror at L 1.5 um, wiring read again
     - 570.0 MHz
     - 674.0 MHz
     - 546.1 MHz

The junctions close only about 40 MHz of the gap. An extracted deck with
every wiring capacitor removed reads the schematic's 627.9 MHz, and putting
back the wiring on CB's plates and G, S, HOLD and M in turn accounts for
the rest. The sizing therefore adds the kit table's extracted wiring on S,
on BOT (which sits on S through MBIN while tracking), on HOLD and on M.
Without it the same design's hand figure is 690.7 MHz, 3.9 % over the
schematic, and with it 576.0 MHz, 7.8 % over the extracted sampler.

CH over the pocket costs 7.6 MHz, 1.5 %. Its bottom plate covers the
switch's second-metal wiring and adds 3.7 fF on S, 3.8 fF on BOT, 2.9 fF on
G and 1.6 fF on M. The sizing now reserves 20 uA for the driver instead of
40 uA, because the supply bench read 270.5 uA with 240 uA of follower
current and the 20 uA reference, which leaves about 10 uA for the driver.
The follower then takes 260 uA. That gives the bandwidth back with
a margin of 6.8 % over the row, and leaves the supply row at 291.1 uA.

The longer mirror raises the extracted bandwidth by 12 MHz. MB's drain
conductance falls with its length, so the follower's output conductance
is closer to its gm, and MB's drain junction and overlap on S, which the
sizing counts at the mirror's length, do not grow. With the wiring read
again the hand figure is 4.4 % over the extracted one.

6. Bias mirror matching
-----------------------

The follower current is MB's copy of the 20 uA reference in MR, so the
threshold mismatch of the two moves the supply current and the track
bandwidth together. The sizing takes the spread of VSG of one mirror
finger at 20 uA from the device sweep (tools/sweep_devices.py, 2000
draws of the kit's mismatch section at each corner and length), scales
it by gate area, and carries it to current through the mirror's gm/Id.
MR is one finger and MB one finger a reference, each drawing on its own.
On SKY130 the spread reads 5.84 to 6.37 mV um against the model's
threshold constant of 5.856 mV um, rising with length because VSG
moves a little more than the threshold in a long device.

The sizing checks each candidate length at each mirror ratio. A length
affords a ratio when the supply estimate at ff_hot_high and three sigma
of its spread stay inside the 300 uA row and MB keeps its headroom at
every corner. The smallest ratio whose bandwidth less three sigma meets
650 MHz is taken, else the largest that some length affords, at the
shortest length that affords it. The table below gives the scan of
``python -m huetap.sizing --kit sky130`` on commit f64f22e at a ratio of
13 (260 uA).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Length
     - Supply margin with three sigma
     - MB headroom, least over corners
     - Follower path less three sigma
   * - 0.5 um
     - -21.1 uA
     - 0.213 V
     - 630.0 MHz
   * - 1.0 um
     - -1.9 uA
     - 0.150 V
     - 637.9 MHz
   * - 1.5 um
     - 3.0 uA
     - 0.094 V
     - 640.2 MHz
   * - 2.0 um
     - 6.1 uA
     - 0.050 V
     - 639.5 MHz

A ratio of 14 was afforded at no length, so MR and MB were drawn at
L 1.5 um with the follower at 260 uA. The supply estimate counts MB's
copy at the supply corner with its drain conductance, because MB's
drain sits at the follower output while MR's sits at its own gate. At
L 0.5 um that put MB at 267.3 uA against its 260 uA ratio, and the
sizing's figure of 271.4 uA at that length is within 2 %, which
tests/test_sizing.py holds. The driver reserve was then twice the
driver's measured share, rounded up to 8 uA. Both shares come from the supply
bench at ff_hot_high with MB's sources on a source of their own, once on
commit a81e140 (3.75 uA for the driver) and once on f64f22e (MB
260.4 uA, the driver 3.77 uA). The former reserve of 20 uA had been
read as the whole excess over the follower's ratio, which held MB's
drain conductance as well.

The table below compares the rows that the mirror moves before and after,
from the run of commit a81e140 and the two-core run of commit f64f22e.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Mirror at L 0.5 um
     - Mirror at L 1.5 um
     - Limit
   * - supply_current, ff_hot_high
     - 291.1 uA
     - 284.2 uA
     - 300 uA
   * - supply_current_mismatch, 30 samples
     - 277.0 to 306.8 uA, sigma 6.51 uA
     - 278.8 to 287.4 uA, sigma 2.71 uA
     - 300 uA
   * - track_bandwidth, ss_hot_low
     - 534.1 MHz
     - 546.1 MHz
     - 500 MHz
   * - track_bandwidth_mismatch, 30 samples
     - 516.6 to 552.4 MHz, sigma 7.87 MHz
     - 539.0 to 549.7 MHz, sigma 3.41 MHz
     - 500 MHz

The hand sigmas are 2.43 uA and 3.00 MHz, 10 % and 12 % under the
samples. The longer mirror needs a third well tie along its row, because
its middle lies more than 15 um from the ties at its ends (LU.3).

7. SG13G2 sampler
-----------------

7.1 Sizing
~~~~~~~~~~

The SG13G2 sampler is drawn by the same generator from the SG13G2 kit
table, which adds the switch, driver, MIM, coupling and wiring tables and
the rules of Metal5, TopVia1 and TopMetal1. CB, CH and CREF are cap_cmim
units between Metal5 and TopMetal1, contacted through TopVia1. The switch
body is CB's bottom plate BOT, so MS1 and MS2 sit in the BOT p-well of the
pocket, and the hand switch resistance carries no body bias. The table
below compares the two kits' sizing (``python -m huetap.sizing``).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - SKY130
     - SG13G2
   * - Follower current, mirror ratio, mirror length
     - 260 uA, 13, 1.5 um
     - 220 uA, 11, 0.5 um
   * - Series switches, each
     - 8 x 3/0.15 um
     - 6 x 2/0.13 um
   * - CB, boost fraction
     - 12 units, 802 fF, 0.885
     - 8 units, 500 fF, 0.880
   * - CH, typical
     - 4 units of 5.62 um, 267 fF
     - 4 units of 6.4 um, 250 fF
   * - Coupling budget, estimate
     - 0.37 fF, 0.298 fF
     - 0.35 fF, 0.180 fF
   * - Hand track bandwidth at ss_hot_low
     - 570 MHz
     - 657 MHz
   * - Supply estimate with three sigma, at ff_hot_high
     - 297.0 uA
     - 268.9 uA

The first cut of the follower on SG13G2, sized without the kit's wiring,
took 180 uA, and its sampler read 569.6 MHz after extraction against a
hand figure of 656 MHz. The wiring table was read from that extraction,
and the sizing was then shown to add switch fingers without end (11, 13,
14, 15 and 16 fingers over five rounds of layout and extraction), because
each finger adds its share of CB's bottom plate to S as it takes
resistance off. The first-cut path that chooses the mirror ratio now
carries the kit's wiring as well, so the follower takes 220 uA, and one
round of layout and extraction left the wiring table and the design
unchanged.

7.2 Rows after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives each row's worst figure and corner on both kits,
from the two-core runs named in Section 1.

.. list-table::
   :header-rows: 1
   :widths: 28 26 26 20

   * - Row
     - SKY130
     - SG13G2
     - Limit
   * - track_bandwidth
     - 546.1 MHz, ss_hot_low
     - 653.2 MHz, ss_hot_low
     - at least 500 MHz
   * - small_signal_gain
     - -1.454 dB, ff_hot_high
     - -0.596 dB, ss_cold_low
     - at least -2.5 dB
   * - gain_deviation
     - 0.0069 dB, ss_hot_low
     - 0.0271 dB, ff_hot_high
     - at most 0.3 dB
   * - hold_feedthrough
     - -59.45 dB, ff_cold_high
     - -52.89 dB, ff_cold_high
     - at most -50 dB
   * - hold_droop, at 125 C
     - 0.068 mV, ff_cold_high
     - 0.426 mV, ff_cold_high
     - at most 0.5 mV
   * - supply_current
     - 284.2 uA, ff_hot_high
     - 249.8 uA, ff_hot_high
     - at most 300 uA
   * - track_bandwidth_mismatch, 30 samples
     - 539.3 MHz
     - 644.5 MHz
     - at least 500 MHz
   * - supply_current_mismatch, 30 samples
     - 289.0 uA
     - 255.9 uA
     - at most 300 uA
   * - hold_coupling (project row)
     - 0.312 fF, ff_cold_high
     - 0.531 fF, ff_cold_high, listed miss
     - 0.37 and 0.35 fF
   * - follower_bias (project row, SG13G2)
     - not run
     - 3.93 %, ff_hot_high
     - at most 20 %

Droop binds on SG13G2, at 85 % of its row at the hot corners, which is
about 0.53 nA out of CH. Where that leakage enters HOLD was not traced.

7.3 Pocket and LVS
~~~~~~~~~~~~~~~~~~

The pocket is nBuLay under the n-well ring, whose N+ tap is on VDD, with
the three p-wells Z, BOT and VSS inside it and their P+ taps on their own
nets. Magic reads nBuLay as its deep n-well, so each p-well is a net of
its own, and the command's LVS matches the switch and the sampler. The
open report of the kit's own LVS of an isolated NMOS does not touch this
flow, and no 'tool:' row was needed.

7.4 Coupling to HOLD
~~~~~~~~~~~~~~~~~~~~

The table below gives the three parts at ff_cold_high against the
sizing's estimates, from the run named in Section 1.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Estimate
     - Extracted
   * - Switch straps through CREF
     - 0.017 fF
     - 0.028 fF
   * - Follower route, S and IN to HOLD
     - 0.040 fF
     - 0.026 fF
   * - Substrate, SUB to HOLD
     - 0.123 fF
     - 0.477 fF
   * - Total, budget 0.35 fF
     - 0.180 fF
     - 0.531 fF

The substrate part misses its estimate by a factor of four. Magic gives a
top-metal edge a fixed charge to the substrate over a grounded plate on
any lower metal. tools/plate_fringe.py draws squares of each kit's MIM top
metal over plates reaching 5 um past them, and reads 25.1 aF per um of
edge for TopMetal1 over every metal from Metal1 to Metal5, and 20.3 aF per
um for SKY130's metal4 over metal1 to metal3, against 51.5 and 57.7 aF per
um for a 10 um square alone. CH's top sheet on SG13G2 is TopMetal1, whose
least width and space are 1.64 um. Three attempts to reduce it are
recorded in the table below, each read by `signoff extract` of the
sampler with the follower at 180 uA.

.. list-table::
   :header-rows: 1
   :widths: 8 62 15 15

   * - Attempt
     - Change
     - SUB to HOLD
     - Kept
   * - 0
     - First layout, CH's units 4.92 um apart so that a strap could pass
       between two dummies, and the landing's hole 1.64 um round its pad
     - 0.820 fF
     - no
   * - 1
     - A Metal4 sheet on VSS under the landing's hole, then under the
       whole array, tied to the plate along its rim
     - 0.754 fF
     - no
   * - 2
     - Each active top cut to the pad over one cut in the unit's inner
       corner, joined at the middle of the block, with the landing there
     - 0.878 fF
     - no
   * - 3
     - CH's units spaced by the plates' own 1.64 um where TOP lands from
       below, and the landing's hole kept to the Metal5 space of 0.24 um
     - 0.477 fF
     - yes

The feedthrough row gives a second calculation. With CH at 225 fF at the
low corner and about 18 fF of wiring and junctions on HOLD, 0.531 fF
gives -53.2 dB against the simulated -52.9 dB. The row holds with 2.9 dB
to spare, and the coupling row stays listed in signoff/pending with its
best figure.

7.5 Stress
~~~~~~~~~~

The stress bench reads 1.6 V on every pair of sg13_lv_nmos and
sg13_lv_pmos from the cards sg13g2_lv_nmos_psp, sg13g2_lv_pmos_psp and
their rf variants. With the switch body on BOT, `make stress` passes on
the SG13G2 schematic. The worst pair is XMNP2 drain to source, 1.405 V at
ff_cold_high with IN at +160 mV. MS1 and MS2 reach 1.118 V gate to drain
and no more gate to bulk. The largest junction forward bias is 0.207 V, on
XMCH at ff_cold_high with IN at +160 mV.

7.6 Faults
~~~~~~~~~~

Every fault of the SG13G2 configuration acts on the sampler or its
follower and is caught, as the table below gives from the run named in
Section 1.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Fault
     - Caught by
   * - well_tie_open
     - lvs of the follower, MF's well apart from OUT
   * - ring_spacing_cut
     - drc, NW.f at four places
   * - guard_ring_open, nwell_ring_open
     - the ring check on the sampler
   * - bootstrap_cap_quarter_bandwidth
     - track_bandwidth, 154.8 MHz at ss_cold_low
   * - bootstrap_cap_quarter_linearity
     - gain_deviation, 0.923 dB at ss_cold_low
   * - follower_bias_half
     - follower_bias, 52.6 to 55.3 %

7.7 Run time
~~~~~~~~~~~~

Each kit's whole run was timed under `taskset` on two cores of an
eight-core machine, the other kit's run on two other cores. CPU time is
the run's own user and system time from /usr/bin/time. Short extraction
runs that were not held off its cores shared the machine at the start of
the SKY130 run, so its wall time may read high. The table below gives the
times.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Kit
     - Wall time
     - CPU time
     - Budget
   * - SKY130, commit 9716708
     - 8 min 31 s
     - 16.1 core-minutes
     - 30 core-minutes
   * - SG13G2, commit 86322a7
     - 14 min 2 s
     - 27.5 core-minutes
     - 30 core-minutes

8. Stretch rows, crossings and characterisation
-----------------------------------------------

The figures of this section come from
`taskset -c 0,1 signoff run signoff/sampler_sky130.toml` and
`taskset -c 2,3 signoff run signoff/sampler_sg13g2.toml` on commit
dfc73dc, run side by side, and from the runs that
huetap/kits/sky130_characterised.json and
huetap/kits/sg13g2_characterised.json name. Those files are written by
tools/characterise.py, and the design record carries them. Every binding
row reads as it did in the runs of Sections 4 to 7, to the digits given
there.

8.1 Pedestal
~~~~~~~~~~~~

The pedestal bench reads HOLD 2 ns after each of three hold edges less
HOLD 1 ns before it, with IN at -160, 0 and +160 mV, after two full
clock cycles. The row takes the pedestal at IN of 0 V over 40 fixed-seed
mismatch samples at tt. The supply slope comes from
`signoff sim signoff/sampler_KIT.toml pedestal --corner tt --samples 0`
at the nominal supply and 100 mV either side. The hand figure in the
design record puts the whole channel charge of MS2 and its overlap over
the whole gate swing on the hold node, because the middle node of the
T-switch is too small to keep half of MS2's charge. The table below
compares the two.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - SKY130
     - SG13G2
   * - Pedestal at tt, IN at -160, 0 and +160 mV
     - -133.2, -135.1, -137.1 mV
     - -64.5, -68.6, -72.4 mV
   * - Hand pedestal at IN of 0 V (channel and overlap charge)
     - -125.8 mV (22.8 and 14.8 fC)
     - -51.1 mV (10.3 and 3.3 fC)
   * - Change per 100 mV of VDD, extracted against hand
     - -11.9 against -10.7 mV
     - -7.6 against -7.2 mV
   * - Mean and sigma over 40 samples
     - -135.2 mV, 0.438 mV
     - -68.6 mV, 0.318 mV
   * - pedestal_spread (stretch, sigma <= 0.1 mV)
     - missed
     - missed

tests/test_characterised.py holds the hand pedestal and its slope within
35 % of the extracted figures. The SG13G2 hand figure reads 26 % low,
which the test allows. The pedestal moves by 8.8 % (SKY130) and 11 %
(SG13G2) of its value for each 100 mV of VDD, so supply bounce at the
sampling instant reads as input, as R18 found.

Both spreads miss their bound by a factor of three or more. With the
switch as it is, the charge spread is fixed and the spread falls as 1/CH.
SKY130 would need CH of 20 units (1.28 pF), and SG13G2 14 units
(829 fF). That CH gives 168 MHz and 253 MHz at today's follower current,
or needs 880 uA and 571 uA of follower current for today's bandwidth,
against the 300 uA supply row. huetap.sizing.hold_for_bound gives these
figures.

8.2 Noise
~~~~~~~~~

The noise bench first runs a short clocked transient to read CB's
voltage late in a track phase. It then holds CB there from a source
through 10 Mohm for the .noise operating point in track, and integrates the noise
at HOLD from 1 MHz to 100 GHz with each device's share. A Gaussian
trrandom source in series with IN, sized so that its share at HOLD in
track equals the .noise total, then drives a clocked transient of 100
settled hold edges. The row's figure is the spread of the held values.
trrandom is used because trnoise does not repeat for a fixed seed. The
table below gives the figures in uV at each corner.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Tracked total
     - Follower share
     - Switch share
     - Held spread
   * - SKY130 tt
     - 125.7
     - 101.5
     - 74.1
     - 125.9
   * - SKY130 ss_hot_low
     - 141.3
     - 113.6
     - 84.0
     - 138.9
   * - SKY130 ss_cold_low
     - 102.9
     - 81.7
     - 62.6
     - 98.1
   * - SKY130 ff_cold_high
     - 114.5
     - 94.0
     - 65.4
     - 104.9
   * - SKY130 ff_hot_high
     - 159.1
     - 128.9
     - 93.2
     - 147.2
   * - SG13G2 tt
     - 169.3
     - 144.7
     - 87.8
     - 159.6
   * - SG13G2 ss_hot_low
     - 187.6
     - 157.8
     - 101.5
     - 186.4
   * - SG13G2 ss_cold_low
     - 142.3
     - 119.1
     - 77.8
     - 137.8
   * - SG13G2 ff_cold_high
     - 154.8
     - 132.5
     - 80.0
     - 155.2
   * - SG13G2 ff_hot_high
     - 203.2
     - 171.0
     - 109.8
     - 198.5

The follower's share dominates at every corner of both kits. Its output
resistance, 1/gm of about 350 ohm on SKY130, is most of the track path's
resistance, and its mirror adds to it. The held spread agrees with the
tracked total within 9 % everywhere. At tt the hand figure sqrt(kT/C) on
the hold node (298.7 fF on SKY130, 265.5 fF on SG13G2, unloaded) gives
117.8 and 124.9 uV, which the tracked totals exceed by 7 % and 36 %.

The ktc_noise stretch row misses on both kits, at 147.2 uV (SKY130) and
198.5 uV (SG13G2) at ff_hot_high against 100 uV. Each share falls as the
square root of the hold node's capacitance, so SKY130 would need CH of
10 units (525 fF) and SG13G2 17 units (934 fF) at that corner. That CH
gives 301 MHz and 214 MHz at today's follower current, or needs 492 uA
and 677 uA of follower current for today's bandwidth, so neither kit can
meet the row inside the 300 uA supply row.

On the extracted SKY130 sampler, the bootstrap's kick at the start of
track takes more than 4 ns to settle at ss_cold_low, and a first bench
with 4 ns of track read a held spread of 38 uV against 103 uV tracked.
The bench now tracks for 6 ns in each 10 ns. Runs with 6, 8 and 10 ns
of track read 98.6, 104.7 and 101.3 uV there. On SG13G2 the OSDI devices print
a device total above the circuit's total, so huetap.measure.noise sums
each device's sources and fails unless they give the .noise total
within 0.1 %.

8.3 Crossings
~~~~~~~~~~~~~

tools/crossings.py ran every row bench of the sampler and its follower
once, without mismatch, on the extracted netlists at 32 crossings of
each kit: ss, ff, sf and fs, each at -40 and 125 C, low and high supply,
and low and high passives. Four crossings of each kit repeat the locked
corners. doc/crossings_sky130.rst and doc/crossings_sg13g2.rst hold the
tables with their commands. The table below gives the worst crossing of
each row.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Row
     - SKY130
     - SG13G2
   * - track_bandwidth
     - 546.1 MHz, ss_hot_low_passives_high
     - 653.2 MHz, ss_hot_low_passives_high
   * - small_signal_gain
     - -1.507 dB, ff_hot_low_passives_high
     - -0.600 dB, ff_hot_low_passives_high
   * - gain_deviation
     - 0.0070 dB, fs_hot_low_passives_high
     - 0.0302 dB, ff_hot_low_passives_high
   * - hold_feedthrough
     - -59.20 dB, sf_cold_high_passives_low
     - -52.87 dB, sf_cold_low_passives_low
   * - hold_droop
     - 0.073 mV, sf_hot_low_passives_low
     - 0.426 mV, ff_hot_high_passives_low
   * - supply_current
     - 284.2 uA, ff_hot_high_passives_high
     - 249.8 uA, ff_hot_high_passives_high
   * - hold_coupling
     - 0.312 fF, ss_hot_low_passives_low
     - 0.531 fF, ss_hot_low_passives_low
   * - follower_gain
     - -1.486 dB, ff_hot_low_passives_high
     - -0.879 dB, ff_hot_low_passives_high
   * - follower_bandwidth
     - 958 MHz, ss_hot_low_passives_high
     - 1144 MHz, ss_hot_low_passives_high
   * - follower_bias
     - not a row
     - 3.93 %, ff_hot_high_passives_low

No row misses at any crossing but SG13G2's hold_coupling, which misses
at every crossing as it does at the locked corners, and which
signoff/pending lists. Low supply at high speed (ff_hot_low) sets the
worst gain on both kits, a crossing that no locked corner holds, with
1.0 dB and 1.9 dB to spare.

8.4 Distortion
~~~~~~~~~~~~~~

huetap.measure.linearity prints distortion_db for the 160 mV, 100 MHz
segment of the linearity bench: everything at HOLD but DC and the
fundamental, over its ten whole cycles, in dB of the fundamental. It is
a characterised figure, not a row. tests/test_measure.py checks it on
known harmonics and against a Fourier sum. The fault column comes from
`signoff sim signoff/sampler_KIT.toml linearity --samples 0` on a copy
of commit 7eb014f with tests/faults/bootstrap_cap_quarter.patch applied.
The table below gives the figures in dB.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - SKY130
     - SKY130, CB a quarter
     - SG13G2
     - SG13G2, CB a quarter
   * - tt
     - -47.8
     - -43.5
     - -45.3
     - -43.5
   * - ss_hot_low
     - -44.6
     - -39.9
     - -45.4
     - -39.9
   * - ss_cold_low
     - -50.8
     - -26.0
     - -47.5
     - -23.7
   * - ff_cold_high
     - -50.3
     - -47.8
     - -45.7
     - -45.3
   * - ff_hot_high
     - -46.6
     - -46.7
     - -42.3
     - -42.2

With CB at a quarter the distortion rises by 25 dB (SKY130) and 24 dB
(SG13G2) at ss_cold_low, where the gate drive is least, and by at most
5.5 dB elsewhere. The SKY130 gain_deviation row does not catch that fault
(0.078 dB at ss_cold_low in the same run), so distortion would have
caught it where the gain spread does not. The design's worst figure,
-42.3 dB at SG13G2 ff_hot_high, is about 0.8 % of the fundamental.

8.5 Run time
~~~~~~~~~~~~

The two runs above were timed under /usr/bin/time on two cores each,
side by side. Nothing else ran on the machine but three short pedestal
runs on a fifth core near the end of the SG13G2 run. The stretch rows
added 40 pedestal transients and 5 noise runs to each kit. To keep
SG13G2 inside its budget, the largest time steps of three benches were
raised where a 5 ps or 10 ps step showed the figure unchanged: the
supply bench to 200 ps (within 0.01 uA), the droop bench to 100 ps
(within 4 uV) and the track bench's gain steps to 50 ps (within
0.002 dB). The table below gives the times.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Kit
     - Wall time
     - CPU time
     - Budget
   * - SKY130, commit dfc73dc
     - 7 min 30 s
     - 14.0 core-minutes
     - 30 core-minutes
   * - SG13G2, commit dfc73dc
     - 13 min 6 s
     - 25.1 core-minutes
     - 30 core-minutes

9. Views
--------

Each kit's sampler now has an xschem symbol, a LEF, a Verilog-A model
and a datasheet, besides its netlists. The symbol is written from the
cell's ports, and the symbol test loads it in xschem in batch mode and
compares its pins with the ports of the committed netlist. The LEF is
written from the layout's boundary, pin shapes and metal, and the
sign-off lef check passes on both kits with no metal outside a PIN or an
obstruction. The wires to the five edge ports had ended 0.25 um past the
boundary, so the LEF's pins reached outside its size. They now end at
the boundary, which shrank the sampler's bounding box to 7651.8 um2 on
SKY130 (from 7696.2) and to 8874.8 um2 on SG13G2 (from 8922.4). No
other figure moved by more than its figures-test tolerance.

The values file of each kit comes from `taskset -c 0,1 signoff run
signoff/sampler_sky130.toml` and `taskset -c 2,3 signoff run
signoff/sampler_sg13g2.toml`, run side by side on commit 7f862f4, and
from `signoff sim signoff/sampler_KIT.toml pedestal --corner tt
--samples 0` on the same commit. The SKY130 run took 6 min 15 s and
11.7 core-minutes, and the SG13G2 run 10 min 48 s and 20.4 core-minutes,
against the budget of 30 core-minutes.

The model is fitted to the figures that it is compared with, so the
comparison shows that the model and the unchanged benches reproduce
them, not that the model predicts new ones. The table below gives the
comparison at tt from `python -m huetap.checks.model` on the runs above, with each figure's tolerance. A figure in %
is relative to the extracted one.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - SKY130 model
     - SKY130 extracted
     - SG13G2 model
     - SG13G2 extracted
   * - Track bandwidth (MHz, 3 %)
     - 778.1
     - 780.0
     - 873.9
     - 876.0
   * - Small-signal gain (dB, 0.05 dB)
     - -1.0247
     - -1.0247
     - -0.5420
     - -0.5420
   * - Hold feedthrough at -160, 0, +160 mV (dB, 0.5 dB)
     - -60.89, -60.90, -60.91
     - -60.92, -60.90, -60.89
     - -53.80, -53.79, -53.78
     - -53.80, -53.79, -53.79
   * - Hold droop at -160, 0, +160 mV (mV, 10 %)
     - 0.0596, 0.0613, 0.0624
     - 0.0596, 0.0613, 0.0624
     - 0.0308, 0.0114, 0.0125
     - 0.0308, 0.0114, 0.0125
   * - Pedestal at -160, 0, +160 mV (mV, 0.5 mV)
     - -133.17, -135.09, -137.11
     - -133.17, -135.09, -137.11
     - -64.49, -68.56, -72.45
     - -64.49, -68.56, -72.45

The model has one pole, so it meets the track response only at its
-3 dB point. At 100 MHz the extracted SKY130 sampler reads -0.14 dB
against the model's -0.07 dB. Its leakage is quadratic in the held
level, because the SG13G2 droop of 0.031, 0.011 and 0.013 mV over the
three inputs fits no single current within 10 %. The model leaves out
temperature, corners, mismatch, distortion and noise, and the droop
always lowers HOLD.

10. Repair of both samplers
---------------------------

10.1 Droop over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~

The leakage out of HOLD on SG13G2 was traced with tools/leakage_paths.py
on the extracted sampler at ff_cold_high and 125 C, with IN at -160 mV,
100 ns into the droop window. Every device with a drain, source or bulk
on HOLD, on the T-switch midpoint M or on REF was read from its model's
operating point, and the currents were summed by the pair of nets that
each device joins. The table below gives the split before and after the
repair, in pA, positive into the node. The design before is commit
3aa3457's parent design with CREF of 2 units, traced from `signoff sim
signoff/sampler_sg13g2.toml droop --corner ff_cold_high --samples 0` on
commit 05b326e, and the design after is commit 3aa3457.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Path
     - CREF 2 units
     - CREF 3 units
   * - HOLD to M through MS2, into HOLD
     - -552.6
     - +131.7
   * - S to M through MS1, into M
     - +1434.3
     - +663.8
   * - S to REF through MREF, into REF
     - +321.1
     - +139.4
   * - Gate tunnelling of MSH from TRACKB, into M and REF
     - +188.9
     - +162.7
   * - Junctions and gates on HOLD
     - below 1
     - below 1
   * - M against HOLD at the trace (mV)
     - -19.2
     - +6.2

Nearly all of HOLD's leakage is the subthreshold channel current of the
six fingers of MS2, whose gate sits on VSS. It follows the voltage
between HOLD and M. At the hold edge the pedestal drops HOLD by 84.6 mV
but drops M, which takes charge from both series devices onto CREF, by
105.8 mV, so M sat 21 mV below HOLD and MS2 conducted close to its full
subthreshold current. The current slope read 257.6 fF on HOLD, which
agrees with CH and its wiring at the low MIM skew. A longer MS2 was no
remedy, because the SG13G2 halo devices leak more at longer gate
length: one 2/0.13 um finger leaks 98 pA at this bias, and 262 pA at
L 0.2 um.

The sizing therefore sizes CREF so that M's step at the hold edge
matches HOLD's. It scales the traced charge on the midpoint to each unit
count, adds the rise that the currents from S give M by mid-window, and
takes MS2's current as one less the exponential of the voltage between
HOLD and M over kT/q, from the traced saturated current and the slope of
the current with the source level. The mean adds the lognormal spread of
each finger's threshold, measured on 400 draws of one finger at the
traced bias (a sigma of 0.16 in the log of the current). The sigma adds
two spreads that every finger shares, the held level (the magnitude of MF's VGS and the
mirror's current, 1.23 mV) and M against HOLD (the square root of two
times the characterised pedestal spread at tt, 0.53 mV). The count with
the least mean plus three sigma is taken, and a sizing test fails when
that figure passes 0.45 mV. Traced on the 2-unit design the estimate
chose 3 units, and traced again on the 3-unit design it chooses 3 again.

The table below gives the largest droop over the 30 samples of
hold_droop_mismatch. The figures before come from `taskset -c 0,1 signoff
run signoff/sampler_sky130.toml` and `taskset -c 2,3 signoff run
signoff/sampler_sg13g2.toml` on commit 05b326e, and the figures after
from the same runs on commit bc7e366, as written into the characterised
figures by tools/characterise.py. The hand figures are the sizing's, on
the trace of each design.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure (mV)
     - SKY130 before
     - SKY130 after
     - SG13G2 before
     - SG13G2 after
   * - Mean
     - 0.0680
     - 0.0717
     - 0.4323
     - 0.1135
   * - Sigma
     - 0.00041
     - 0.00044
     - 0.0241
     - 0.0194
   * - Mean plus three sigma
     - 0.0693
     - 0.0730
     - 0.5045
     - 0.1716
   * - Largest sample
     - 0.0691
     - 0.0727
     - 0.4806
     - 0.1934
   * - Hand mean, sigma
     - not traced
     - not traced
     - 0.476, 0.035
     - 0.114, 0.012

The hand mean of the repaired SG13G2 sampler reads 1.01 times the
samples' mean, and the hand sigma 0.60 times theirs. The samples' held
level spreads by 1.92 mV, against the hand 1.23 mV, and their droop
moves by 5.1 % for each millivolt of held level, against the hand
2.4 %, because a shift of the level also moves M against HOLD. The
prediction for 3 units from the trace of the 2-unit design read
0.204 mV against 0.111 mV at the nominal corner, 1.8 times high, so the
estimate is held to a factor of two and not closer. On SKY130 the
switch body sits on VSS, and HOLD loses about 10 pA a finger through
MS2's drain junction while its channel passes 74 fA, so the threshold
spread does not set that kit's droop sigma. Its droop holds with seven
times margin, and it is not traced. The nominal SG13G2 droop at
ff_cold_high and 125 C fell from 0.426 mV to 0.111 mV, and HOLD now
rises over the window, because M sits above it. The droop bench shunts
every node with 1e12 ohm, because the hold-state operating point failed
at ss, 1.32 V, 125 C with high passives in the crossings. The shunt
moved the SKY130 droop from 0.0678 to 0.0717 mV and the SG13G2 droop
from 0.1106 to 0.1094 mV at the nominal corner.

10.2 Distortion and its fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The row track_distortion holds at every locked corner on both kits, and
the fault entry bootstrap_cap_quarter_distortion fails it on both. The
table below gives the distortion in dB from the runs of commit bc7e366,
the design beside the fault entry's own run.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - SKY130 design
     - SKY130 fault
     - SG13G2 design
     - SG13G2 fault
   * - tt
     - -47.83
     - -43.54
     - -45.39
     - -43.41
   * - ss_hot_low
     - -44.63
     - -39.95
     - -45.45
     - -39.92
   * - ss_cold_low
     - -50.82
     - -25.97
     - -47.48
     - -23.70
   * - ff_cold_high
     - -50.33
     - -47.77
     - -45.46
     - -44.92
   * - ff_hot_high
     - -46.62
     - -46.65
     - -42.36
     - -42.24

The crossing tables of both kits were written again with the distortion
row. The SKY130 table comes from `python tools/crossings.py --kit sky130
--jobs 2` on commit 3aa3457, with the droop bench run again on commit
ae59dd5 after its shunt was added, and the SG13G2 table from `python
tools/crossings.py --kit sg13g2 --jobs 4` on commit ae59dd5. No row
misses at any of the 32 crossings but SG13G2's listed hold_coupling. The
worst distortion is -44.24 dB on SKY130 (fs_hot_low_passives_high) and
-41.69 dB on SG13G2 (ff_hot_high_passives_high), and the worst droop
0.0786 mV (sf_hot_low_passives_low) and 0.1094 mV
(ff_hot_high_passives_low).

10.3 LEF pins
~~~~~~~~~~~~~

HOLD was labelled on a 0.49 um pad inside the block and SUB 0.5 um
inside the block's edge, both under the obstructions. HOLD is now
pinned on CH's top plate, on met4 on SKY130 and TopMetal1 on SG13G2,
the uppermost metal that the block draws, so a router reaches it from
above and no HOLD wire crosses bare substrate. SUB is pinned on the
guard ring's first metal, with a stub of that metal across the implant
margin to the boundary. Both kits pass DRC, LVS and extraction with the
change. The labels leave the coupling to HOLD as it was, and the
third CREF unit moved SG13G2's from 0.531 to 0.522 fF.

10.4 SKY130 calibration
~~~~~~~~~~~~~~~~~~~~~~~

The kit table's MIM figures now follow the combined model, which has no
perimeter term and widens each side by an offset that moves with the
skew (0.055, 0.15 and 0.245 um at low, typical and high). The switch
gate figures are tools/gate_caps.py's 7.78 fF/um2 and 0.171 fF/um, in
place of 8.32 and 0.254. The gate load fell from 104.8 to 90.9 fF, so
eleven CB units would reach the 0.88 target. Eleven units fill only a
single row, which would widen the block by about 30 um and lengthen
BOT, so the sizing takes the fewest units that fill an array within
one column of square. CB stays at 12 units with a boost fraction of
0.898, and the SKY130 netlists and layout did not change. The hand
bandwidth at ss_hot_low moved from 570.0 to 576.9 MHz, and the hand
pedestal from -125.8 to -107.6 mV against the extracted -135.1 mV.

10.5 Run time
~~~~~~~~~~~~~

The two configurations were run side by side on commit bc7e366, each on
two cores of its own, with `taskset -c 0,1 signoff run
signoff/sampler_sky130.toml` and `taskset -c 2,3 signoff run
signoff/sampler_sg13g2.toml`. The table below gives each whole run, the
30 droop samples and the third fault entry included.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Configuration
     - Wall time
     - CPU time
     - Budget
   * - sampler_sky130
     - 12 min 31 s
     - 24.3 core-minutes
     - 30 core-minutes
   * - sampler_sg13g2
     - 21 min 18 s
     - 40.2 core-minutes
     - 30 core-minutes

The SG13G2 run is over the budget, and signoff/pending lists it. Its
spec stage took 959 s and its faults 318 s. The 30 mismatch samples of
the track bench account for about 14 of its core-minutes, the droop
bench's 35 runs for about 6 and the noise bench for about 4. The droop
samples added about 5 core-minutes on SG13G2 and 3 on SKY130, and the
distortion fault about 1.5 on each. The same SKY130 configuration less
those had taken 11.7 core-minutes on commit 7f862f4, against about 19.8
here, so this host ran about 1.7 times slower. Scaled by that factor the
SG13G2 run would come to about 24 core-minutes, which is an inference
from the SKY130 runs and was not measured.

11. Strobe sequencer and rebuild bench
--------------------------------------

11.1 Sequencer
~~~~~~~~~~~~~~

The first draft of the delay line chose between its direct and delayed
paths at each stage's output. The path not taken still carried the strobe
pulse when the step counter changed on TRACK's rise, so a select bit that
rose while its delayed path was high put a glitch of about 170 ps on
TRACK, and the counters took a second clock in that period. In the first
rebuild run on the extracted SKY130 sampler the codes went 3, 5, 6, 7, 9
and skipped every power of two. The Icarus copy, written from the same
gates, did the same, so the edge comparison alone would have passed it. The
step linearity reported periods with two TRACK falls. Each stage now steers
the pulse into one path at its input, so no path holds an edge when the
counter changes, and both checks pass. `make sequencer` on commit 5bedda2
gives a largest edge difference of 0.001 ps on both benches, t0 of
300.000 ps and a largest step error of +0.001 ps. The stage-swap fault
fails both checks. doc/sequencer.rst gives the figures.

11.2 Rebuild gain
~~~~~~~~~~~~~~~~~

The rebuild rows ran at the five locked corners of both kits in
`taskset -c 0,1 signoff run signoff/sampler_sky130.toml` and
`taskset -c 2,3 signoff run signoff/sampler_sg13g2.toml` on commit 79ed358.
The residual is at most 0.343 mV on SKY130 and 0.283 mV on SG13G2, against
1 mV. The fitted gain is 0.937 to 0.981 on SKY130 and 0.939 to 0.966 on
SG13G2, against 0.97 to 1.03, so the row is missed at both ff corners of
SKY130 and at every corner of SG13G2.

The low gain is not the static slope of the pedestal. The pedestal bench
at ff_hot_high on SKY130 read -177.74, -180.47 and -182.46 mV at IN of
-160, 0 and +160 mV, a gain of 0.983 from the tracked to the held level.
Nor is it the reference: HOLD in the last step period, which tracks until
its strobe 6.6 ns after TRIG, stayed within 0.32 mV of the reference HOLD
at every 0.5 ns from 0.5 to 6 ns after TRIG. Four runs of the bench's deck at
ff_hot_high on each kit then changed only IN, at reltol=1e-5. IN was held
at DC levels of 0 and 50 mV, or pulsed by 50 mV with the rise either 1 ns
after TRIG, inside the track phase of every step, or 9 ns after TRIG,
inside the hold that precedes it. The held value over the tracked
reference changed with a gain of 0.986 on SKY130 and 0.976 on SG13G2 for
the DC levels and for the rise inside the hold, and with 0.954 and 0.951
for the rise inside the track phase. The held value thus depends on how far
IN has moved since the track phase began. The pulse with its rise inside
the track phase falls 20 ns after TRIG, inside the track phase of the next
step, so its quiet and plateau readings differ in that history too.

The cause inside the switch has not been traced. One candidate is the
bootstrapped gate, which floats on CB through the track phase and so
follows a change of the follower output only through CB against the gate
node's own capacitance. The gate voltage at the strobe was not read in
these runs, so the candidate is neither confirmed nor ruled out.
signoff/pending lists both gain misses with these figures.

11.3 Run time
~~~~~~~~~~~~~

The rebuild bench took 5.0 core-minutes of the SKY130 run and 7.5 of the
SG13G2 run, from the run folders' file times, and one 25 ns test period of
the extracted sampler costs 0.75 to 1.11 s on SKY130 and 1.24 to 1.45 s
on SG13G2 on one core. The whole runs took 31.1 and 51.3 core-minutes,
16 min 0 s and 27 min 9 s on two cores each, side by side, against the
budget of 30. Both are listed in signoff/pending. The SG13G2 run took
40.2 core-minutes on commit bc7e366 without the bench, so about 3.6 of
the rise is not the bench's, which this host's load during the run may
explain but which was not measured.

