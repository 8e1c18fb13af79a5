* inverter whose input is pumped above the supply by TRACK through a MIM
* capacitor, from a node precharged by an NMOS diode on VDD
.subckt sampler IN HOLD TRACK IBIAS VDD VSS SUB
XMR IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=1
XMD VDD VDD BOOST VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1
XCP BOOST TRACK sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1
XMP HOLD BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XMN HOLD BOOST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XCL HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1
.ends sampler
