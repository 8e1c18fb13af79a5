* follower for sky130, written by huetap.netlist from the design record
.subckt follower IN OUT IBIAS VDD VSS SUB
XMF VSS IN OUT OUT sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=0.757692 as=0.757692 pd=5.68769 ps=5.68769 m=13
XMB OUT IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1.5 ad=0.757692 as=0.873077 pd=5.68769 ps=6.50308 m=13
XMR IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=1
.ends follower
