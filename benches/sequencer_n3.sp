sequencer three trials
* ----------------------------------------------------------------------
* sequencer_n3.sp    Digital sequencer, three trials a step, top code 150
* ----------------------------------------------------------------------

* Top code 150 sets bit 7 and is not all ones, so the wrap is decoded from
* a mixed code. 480 counted periods run the 453 of codes 0 to 150 once and
* nine codes past the wrap.
.include sequencer.cir

* clock and reset, from tools/sequencer_stimulus.py
ASTIM   [clk reset] stimulus
.model  stimulus d_source (input_file="sequencer_n3.stim")

XSEQ    clk reset trig_out track_out trig track
+       step0 step1 step2 step3 step4 step5 step6 step7 step8
+       sequencer vdd=1.8 top=150 trials=3

* analog outputs, unused here
RTRIG   trig_out  0  1k
RTRACK  track_out 0  1k

.control
* 482 periods of 35 ns
tran 1n 16870n
eprvcd -t 1f trig track step0 step1 step2 step3 step4 step5 step6 step7 step8 > sequencer_n3_xspice.vcd
.endc
.end
