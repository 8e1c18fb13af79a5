* sampler for sky130, written by huetap.netlist from the design record
.subckt sampler IN HOLD TRACK IBIAS VDD VSS SUB
Xfollower IN S IBIAS VDD VSS SUB follower
Xswitch S HOLD TRACK VDD VSS CT BOT REF switch
Xhold HOLD VSS cap_array
XCB CT BOT sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62 m=12
XCREF REF VSS sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62 m=2
.ends sampler
