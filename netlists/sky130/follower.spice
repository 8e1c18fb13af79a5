* follower for sky130, written by huetap.netlist from the design record
.subckt follower IN OUT IBIAS VDD VSS SUB
XMF VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.7 as=0.825 pd=5.28 ps=6.16333 m=12
XMB OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=0.7 as=0.95 pd=5.28 ps=7.04667 m=12
XMR IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
.ends follower
