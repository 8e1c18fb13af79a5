* bias fixture: a netlist that holds the follower but no sampler
.subckt follower IN OUT IBIAS VDD VSS SUB
XMF VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=13
XMB OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1.5 m=13
XMR IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1.5 m=1
.ends follower
