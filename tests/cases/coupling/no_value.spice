* coupling fixture: no_value, made from sampler.spice
.subckt sampler IN HOLD TRACK IBIAS VDD VSS SUB
X0 VDD IBIAS s VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5
Cw0 HOLD SUB 1.2e-16
Cw1 HOLD VSS 1.8e-14
Cw2 HOLD s
Cw3 s HOLD 0.01f
Cw4 HOLD xswitch_m 4e-15
Cw5 s xswitch_m 4f
Cw6 IN HOLD 5a
Cw7 xswitch_m VSS 3e-15
.ends sampler
