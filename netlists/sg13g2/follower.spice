* follower for sg13g2, written by huetap.netlist from the design record
.subckt follower IN OUT IBIAS VDD VSS SUB
XMF VSS IN OUT OUT sg13_lv_pmos w=5u l=0.13u m=9
XMB OUT IBIAS VDD VDD sg13_lv_pmos w=5u l=0.5u m=9
XMR IBIAS IBIAS VDD VDD sg13_lv_pmos w=5u l=0.5u m=1
.ends follower
