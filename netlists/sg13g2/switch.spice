* switch for sg13g2, written by huetap.netlist from the design record
.subckt switch S HOLD TRACK VDD VSS CT BOT REF
XMS1 M G S BOT sg13_lv_nmos w=2u l=0.13u ad=0.506667p as=0.38p pd=3.17333u ps=2.38u m=6
XMS2 HOLD G M BOT sg13_lv_nmos w=2u l=0.13u ad=0.38p as=0.506667p pd=2.38u ps=3.17333u m=6
XMCH CT G VDD CT sg13_lv_pmos w=2u l=0.13u ad=0.76p as=0.76p pd=4.76u ps=4.76u m=1
XMTOP G X CT CT sg13_lv_pmos w=3u l=0.13u ad=1.14p as=1.14p pd=6.76u ps=6.76u m=1
XMXP X TRACK VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.38p as=0.38p pd=2.76u ps=2.76u m=1
XMXS X TRACK BOT BOT sg13_lv_nmos w=0.5u l=0.13u ad=0.19p as=0.19p pd=1.76u ps=1.76u m=1
XMBIN BOT G S BOT sg13_lv_nmos w=3u l=0.13u ad=0.57p as=1.14p pd=3.38u ps=6.76u m=2
XMREF REF TRACK S VSS sg13_lv_nmos w=0.42u l=2u ad=0.1596p as=0.1596p pd=1.6u ps=1.6u m=1
XMSH M TRACKB REF VSS sg13_lv_nmos w=1u l=0.13u ad=0.38p as=0.38p pd=2.76u ps=2.76u m=1
XMGC G VDD Z Z sg13_lv_nmos w=3u l=0.13u ad=0.57p as=1.14p pd=3.38u ps=6.76u m=2
XMLIM G VDD GL Z sg13_lv_nmos w=1u l=0.13u ad=0.38p as=0.38p pd=2.76u ps=2.76u m=1
XMGD Z TRACKB VSS VSS sg13_lv_nmos w=3u l=0.13u ad=0.57p as=1.14p pd=3.38u ps=6.76u m=2
XMBOT BOT NR VSS VSS sg13_lv_nmos w=3u l=0.13u ad=0.57p as=0.855p pd=3.38u ps=5.07u m=4
XMNP2 NR GL VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.76p as=0.76p pd=4.76u ps=4.76u m=1
XMNN2 NR GL VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.38p as=0.38p pd=2.76u ps=2.76u m=1
XMIP1 TRACKB TRACK VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.76p as=0.76p pd=4.76u ps=4.76u m=1
XMIN1 TRACKB TRACK VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.38p as=0.38p pd=2.76u ps=2.76u m=1
.ends switch
