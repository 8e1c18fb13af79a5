* plain inverter on TRACK, its output loaded by MIM capacitors large
* enough that the 100 ps clock edges kick it past a rail by well under 0.5 mV
.subckt sampler IN HOLD TRACK IBIAS VDD VSS SUB
XMR IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=1
XMP HOLD TRACK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=1
XMN HOLD TRACK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=1
XCL HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4
.ends sampler
