* switch for sky130, written by huetap.netlist from the design record
.subckt switch S HOLD TRACK VDD VSS CT BOT REF
XMS1 M G S VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=8
XMS2 HOLD G M VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=8
XMCH CT G VDD CT sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
XMTOP G X CT CT sky130_fd_pr__pfet_01v8 w=3 l=0.15 m=2
XMXP X TRACK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XMXS X TRACK BOT BOT sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XMBIN BOT G S BOT sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2
XMREF REF TRACK S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 m=1
XMSH M TRACKB REF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XMGC G VDD Z Z sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2
XMLIM G VDD GL Z sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XMGD Z TRACKB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2
XMBOT BOT NR VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=4
XMNP1 N1 TRACKD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
XMNP2 NR GL N1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
XMNN1 NR TRACKD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XMNN2 NR GL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XMIP1 TRACKB TRACK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
XMIN1 TRACKB TRACK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XMIP2 TRACKD TRACKB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1
XMIN2 TRACKD TRACKB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
.ends switch
