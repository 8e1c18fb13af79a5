* follower netlist with a garbled device line
.subckt sampler IN HOLD TRACK IBIAS VDD VSS SUB
XMR IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=1
XMN HOLD TR#CK VSS VSS sky13@_fd_pr__nfet_0lv8 w=0.5 l=0.15 m=1
.ends sampler
