rebuild bench
* ----------------------------------------------------------------------
* rebuild.sp    Equivalent-time rebuild of a repeating subpeak
* ----------------------------------------------------------------------

.include sequencer.cir

* Default tolerances moved the held value by about 1 mV from one code to
* the next, in a pattern that followed the code's bits. At these, the
* extracted SKY130 sampler reads within 0.001 mV of residual and 0.0003
* of gain of a run at reltol=1e-5, at tt.
.options reltol=1e-4 vntol=1e-7

* supplies and reference
VDD     vdd     0       {vdd}
VSS     vss     0       0
IREF    ibias   0       20u

* ----------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------

* CLK is high from the start, so period 0 has no strobe. Periods 1 and 2
* are clocked at code 0 to charge the bootstrap capacitor, and TRACK is
* held high through period 3, the reference. RESET falls at the CLK rise
* of period 4, so codes 0 to 63 follow in periods 4 to 67, and the run
* ends before period 68 begins at 1.7 us.
ACLOCK   [clk reset] clock_source
.model clock_source d_source (input_file="$ROOT/benches/rebuild.stim")
AHOLD    [reference] reference_source
.model reference_source d_source (input_file="$ROOT/benches/rebuild_reference.stim")

XSEQ     clk reset trig_line track_line trig_event track_event
+        step0 step1 step2 step3 step4 step5 step6 step7 step8
+        sequencer vdd={vdd} top=63 trials=1

* TRACK at the pin and a copy of TRIG pass identical dac bridges, so the
* strobe delay is read without the bridge's own delay.
ATRACKHELD [track_event reference] track_held rebuild_or
.model rebuild_or d_or (rise_delay=10p fall_delay=10p)
ATRACKPIN  [track_held] [track] rebuild_output
ATRIGCOPY  [trig_event] [trig] rebuild_output
.model rebuild_output dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                                 t_rise=100p t_fall=100p)

* ----------------------------------------------------------------------
* Input and sampler
* ----------------------------------------------------------------------

* Subpeak of 100 mV, 200 ps rise and 2 ns decay, 1.5 ns after each TRIG.
* A charge pulse into an RC of the decay's time constant gives the shape.
* A repeating PWL source stopped ngspice near 980 ns with a timestep too
* small at one of its corners, which a PULSE source does not do.
.param peak               = 0.1
.param rise               = 200p
.param decay              = 2n
.param subpeak_resistance = 2k
.param subpeak_current    = {peak / (subpeak_resistance * (1 - exp(-rise / decay)))}
ISUBPEAK 0       subpeak PULSE(0 {subpeak_current} 1.51n 1p 1p {rise - 1p} 25n)
RSUBPEAK subpeak 0       {subpeak_resistance}
CSUBPEAK subpeak 0       {decay / subpeak_resistance}
EIN      in      0       subpeak 0 1

XDUT    in hold track ibias vdd vss vss sampler

* follower output, read without load
EFOLLOW follower 0 xdut.s 0 1

.control
set num_threads=1
save v(vdd) v(trig) v(track) v(hold) v(follower) v(in)
tran 20p 1.69u

set wr_singlescale
set wr_vecnames
wrdata rebuild_waveform.txt v(vdd) v(trig) v(track) v(hold) v(follower) v(in)
.endc

.end
