* ----------------------------------------------------------------------
* sequencer.cir    Strobe sequencer of XSPICE digital models
* ----------------------------------------------------------------------

* The step counter and the trial counter change on TRACK's rise, when the
* strobe pulse has left the delay line, so no select line moves while an
* edge is inside it. CLK must stay high for longer than the hold time.

* ----------------------------------------------------------------------
* Nine-bit counter with a parameter top code
* ----------------------------------------------------------------------

.subckt sequencer_counter clk reset enable wrap q0 q1 q2 q3 q4 q5 q6 q7 q8
+ params: top=511

* top code as constant logic levels
VTOP0   top_level0  0   {floor(top/1)   - 2*floor(top/2)}
VTOP1   top_level1  0   {floor(top/2)   - 2*floor(top/4)}
VTOP2   top_level2  0   {floor(top/4)   - 2*floor(top/8)}
VTOP3   top_level3  0   {floor(top/8)   - 2*floor(top/16)}
VTOP4   top_level4  0   {floor(top/16)  - 2*floor(top/32)}
VTOP5   top_level5  0   {floor(top/32)  - 2*floor(top/64)}
VTOP6   top_level6  0   {floor(top/64)  - 2*floor(top/128)}
VTOP7   top_level7  0   {floor(top/128) - 2*floor(top/256)}
VTOP8   top_level8  0   {floor(top/256) - 2*floor(top/512)}
ATOP    [top_level0 top_level1 top_level2 top_level3 top_level4 top_level5
+        top_level6 top_level7 top_level8]
+       [top0 top1 top2 top3 top4 top5 top6 top7 top8] sequencer_constant

* wrap when every bit equals the top code
AEQUAL0 [q0 top0] equal0 sequencer_xnor
AEQUAL1 [q1 top1] equal1 sequencer_xnor
AEQUAL2 [q2 top2] equal2 sequencer_xnor
AEQUAL3 [q3 top3] equal3 sequencer_xnor
AEQUAL4 [q4 top4] equal4 sequencer_xnor
AEQUAL5 [q5 top5] equal5 sequencer_xnor
AEQUAL6 [q6 top6] equal6 sequencer_xnor
AEQUAL7 [q7 top7] equal7 sequencer_xnor
AEQUAL8 [q8 top8] equal8 sequencer_xnor
AWRAP   [equal0 equal1 equal2 equal3 equal4 equal5 equal6 equal7 equal8]
+       wrap sequencer_and
ACLEAR  [wrap enable] clear sequencer_nand

* increment by ripple carry
ACARRY1 [enable q0] carry1 sequencer_and
ACARRY2 [carry1 q1] carry2 sequencer_and
ACARRY3 [carry2 q2] carry3 sequencer_and
ACARRY4 [carry3 q3] carry4 sequencer_and
ACARRY5 [carry4 q4] carry5 sequencer_and
ACARRY6 [carry5 q5] carry6 sequencer_and
ACARRY7 [carry6 q6] carry7 sequencer_and
ACARRY8 [carry7 q7] carry8 sequencer_and
ASUM0   [q0 enable] sum0 sequencer_xor
ASUM1   [q1 carry1] sum1 sequencer_xor
ASUM2   [q2 carry2] sum2 sequencer_xor
ASUM3   [q3 carry3] sum3 sequencer_xor
ASUM4   [q4 carry4] sum4 sequencer_xor
ASUM5   [q5 carry5] sum5 sequencer_xor
ASUM6   [q6 carry6] sum6 sequencer_xor
ASUM7   [q7 carry7] sum7 sequencer_xor
ASUM8   [q8 carry8] sum8 sequencer_xor

* next code, cleared at the top code
ANEXT0  [sum0 clear] next0 sequencer_and
ANEXT1  [sum1 clear] next1 sequencer_and
ANEXT2  [sum2 clear] next2 sequencer_and
ANEXT3  [sum3 clear] next3 sequencer_and
ANEXT4  [sum4 clear] next4 sequencer_and
ANEXT5  [sum5 clear] next5 sequencer_and
ANEXT6  [sum6 clear] next6 sequencer_and
ANEXT7  [sum7 clear] next7 sequencer_and
ANEXT8  [sum8 clear] next8 sequencer_and

* state
AFLOP0  next0 clk null reset q0 null sequencer_flop
AFLOP1  next1 clk null reset q1 null sequencer_flop
AFLOP2  next2 clk null reset q2 null sequencer_flop
AFLOP3  next3 clk null reset q3 null sequencer_flop
AFLOP4  next4 clk null reset q4 null sequencer_flop
AFLOP5  next5 clk null reset q5 null sequencer_flop
AFLOP6  next6 clk null reset q6 null sequencer_flop
AFLOP7  next7 clk null reset q7 null sequencer_flop
AFLOP8  next8 clk null reset q8 null sequencer_flop

.ends sequencer_counter

* ----------------------------------------------------------------------
* Delay stage
* ----------------------------------------------------------------------

* The select bit steers the edge into one path at the stage's input, so
* the path not taken never holds an edge when the step counter changes.
* Both paths pass one AND gate, one buffer and the OR gate, so the stage
* adds exactly its weight when its select bit is high.
.subckt sequencer_stage in out select params: weight=100p

ASKIP    select skip sequencer_inverter
ASTEER   [in skip]   direct_in  sequencer_and
ATAKE    [in select] delayed_in sequencer_and
ADIRECT  direct_in  direct  sequencer_buffer
ADELAYED delayed_in delayed sequencer_delay
.model sequencer_delay d_buffer (rise_delay={10p + weight} fall_delay={10p + weight})
AOUT     [direct delayed] out sequencer_or

.ends sequencer_stage

* ----------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------

.subckt sequencer clk reset trig track trig_digital track_digital
+ step0 step1 step2 step3 step4 step5 step6 step7 step8
+ params: vdd=1.8 top=63 trials=1 hold=10n

* trigger and strobe pulse of the hold time
ATRIG    clk trig_digital sequencer_buffer
ALEAD    trig_digital lead sequencer_buffer
AHOLD    trig_digital held sequencer_hold
.model sequencer_hold d_buffer (rise_delay={hold} fall_delay={hold})
AEND     held ended sequencer_inverter
APULSE   [lead ended] line0 sequencer_and

* binary-weighted delay line, 100 ps to 25.6 ns
XSTAGE0  line0 line1 step0 sequencer_stage weight=100p
XSTAGE1  line1 line2 step1 sequencer_stage weight=200p
XSTAGE2  line2 line3 step2 sequencer_stage weight=400p
XSTAGE3  line3 line4 step3 sequencer_stage weight=800p
XSTAGE4  line4 line5 step4 sequencer_stage weight=1.6n
XSTAGE5  line5 line6 step5 sequencer_stage weight=3.2n
XSTAGE6  line6 line7 step6 sequencer_stage weight=6.4n
XSTAGE7  line7 line8 step7 sequencer_stage weight=12.8n
XSTAGE8  line8 line9 step8 sequencer_stage weight=25.6n
ATRACK   line9 track_digital sequencer_inverter

* trial counter, then the step counter once every trials periods
XTRIAL   track_digital reset one trial_wrap
+        trial0 trial1 trial2 trial3 trial4 trial5 trial6 trial7 trial8
+        sequencer_counter top={trials - 1}
XSTEP    track_digital reset trial_wrap step_wrap
+        step0 step1 step2 step3 step4 step5 step6 step7 step8
+        sequencer_counter top={top}
AONE     one sequencer_high

* analog outputs
ATRIGOUT  [trig_digital]  [trig]  sequencer_output
ATRACKOUT [track_digital] [track] sequencer_output
.model sequencer_output dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                                   t_rise=100p t_fall=100p)

.ends sequencer

* ----------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------

* Every gate has one delay for both edges, so a pulse keeps its width.
.model sequencer_buffer   d_buffer   (rise_delay=10p fall_delay=10p)
.model sequencer_inverter d_inverter (rise_delay=10p fall_delay=10p)
.model sequencer_and      d_and      (rise_delay=10p fall_delay=10p)
.model sequencer_nand     d_nand     (rise_delay=10p fall_delay=10p)
.model sequencer_or       d_or       (rise_delay=10p fall_delay=10p)
.model sequencer_xor      d_xor      (rise_delay=10p fall_delay=10p)
.model sequencer_xnor     d_xnor     (rise_delay=10p fall_delay=10p)
.model sequencer_flop     d_dff      (clk_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
.model sequencer_high     d_pullup
.model sequencer_constant adc_bridge (in_low=0.4 in_high=0.6)
