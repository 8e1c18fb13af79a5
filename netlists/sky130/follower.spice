* follower for sky130, written by huetap.netlist from the design record
.subckt follower IN OUT IBIAS VDD VSS SUB
XMF VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=12
XMB OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=12
XMR IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=1
.ends follower
