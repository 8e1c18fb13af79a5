* follower for sg13g2, written by huetap.netlist from the design record
.subckt follower IN OUT IBIAS VDD VSS SUB
XMF VSS IN OUT OUT sg13_lv_pmos w=5u l=0.13u ad=1.03636p as=1.03636p pd=5.86909u ps=5.86909u m=11
XMB OUT IBIAS VDD VDD sg13_lv_pmos w=5u l=0.5u ad=1.03636p as=1.20909p pd=5.86909u ps=6.84727u m=11
XMR IBIAS IBIAS VDD VDD sg13_lv_pmos w=5u l=0.5u ad=1.9p as=1.9p pd=10.76u ps=10.76u m=1
.ends follower
