* The cells of bench noise
.subckt sampler IN HOLD TRACK IBIAS VDD VSS SUB
X2 ct bot cap_cmim l=6.4u w=6.4u
X4 VSS IN s s sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u
X7 VSS xswitch_trackb xswitch_z VSS sg13_lv_nmos ad=1.14p pd=6.76u as=0.57p ps=3.38u w=3u l=0.13u
.ends
