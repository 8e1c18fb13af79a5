* wiring fixture: hand-written capacitors on the track path nets
.subckt sampler IN HOLD TRACK IBIAS VDD VSS SUB
Cw0 s VSS 10f
Cw1 s SUB 5f
Cw2 bot ct 40f
Cw3 bot VDD 18f
Cw4 VSS bot 7f
Cw5 HOLD VSS 20f
Cw6 HOLD xswitch_m 4f
Cw7 s xswitch_m 4f
Cw8 xswitch_m VSS 3f
.ends sampler
