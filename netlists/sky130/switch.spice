* switch for sky130, written by huetap.netlist from the design record
.subckt switch S HOLD TRACK VDD VSS CT BOT REF
XMS1 M G S VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.5325 as=0.42 pd=4.105 ps=3.28 m=8
XMS2 HOLD G M VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.42 as=0.5325 pd=3.28 ps=4.105 m=8
XMCH CT G VDD CT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMTOP G X CT CT sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
XMXP X TRACK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMXS X TRACK BOT BOT sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMBIN BOT G S BOT sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.42 as=0.87 pd=3.28 ps=6.58 m=2
XMREF REF TRACK S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMSH M TRACKB REF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMGC G VDD Z Z sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.42 as=0.87 pd=3.28 ps=6.58 m=2
XMLIM G VDD GL Z sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMGD Z TRACKB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.42 as=0.87 pd=3.28 ps=6.58 m=2
XMBOT BOT NR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.42 as=0.645 pd=3.28 ps=4.93 m=4
XMNP2 NR GL NP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMNN2 NR GL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMIP1 TRACKB TRACK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMIN1 TRACKB TRACK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMNC2 NP TRACK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
.ends switch
