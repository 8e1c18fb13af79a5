* cap_array for sky130, written by huetap.netlist from the design record
.subckt cap_array TOP VSS
XCH TOP VSS sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62 m=4
.ends cap_array
