* symbol fixture: a netlist that holds the follower but no sampler
.subckt follower IN OUT IBIAS VDD VSS SUB
XMF VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=13
.ends follower
