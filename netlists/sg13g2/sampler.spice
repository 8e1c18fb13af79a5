* sampler for sg13g2, written by huetap.netlist from the design record
.subckt sampler IN HOLD TRACK IBIAS VDD VSS SUB
Xfollower IN S IBIAS VDD VSS SUB follower
Xswitch S HOLD TRACK VDD VSS CT BOT REF switch
Xhold HOLD VSS cap_array
XCB CT BOT cap_cmim w=6.4u l=6.4u m=8
XCREF REF VSS cap_cmim w=6.4u l=6.4u m=3
.ends sampler
