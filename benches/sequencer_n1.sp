sequencer one trial
* ----------------------------------------------------------------------
* sequencer_n1.sp    Digital sequencer, one trial a step, top code 511
* ----------------------------------------------------------------------

* Code 511 needs t0, 51.1 ns of delay, the 10 ns hold and some tracking
* before the next TRIG, hence the 70 ns period. 520 counted periods pass
* code 511, wrap to 0 and run eight more codes.
.include sequencer.cir

* clock and reset, from tools/sequencer_stimulus.py
ASTIM   [clk reset] stimulus
.model  stimulus d_source (input_file="sequencer_n1.stim")

XSEQ    clk reset trig_out track_out trig track
+       step0 step1 step2 step3 step4 step5 step6 step7 step8
+       sequencer vdd=1.8 top=511 trials=1

* analog outputs, unused here
RTRIG   trig_out  0  1k
RTRACK  track_out 0  1k

.control
* 522 periods of 70 ns
tran 1n 36540n
eprvcd -t 1f trig track step0 step1 step2 step3 step4 step5 step6 step7 step8 > sequencer_n1_xspice.vcd
.endc
.end
