* cap_array for sg13g2, written by huetap.netlist from the design record
.subckt cap_array TOP VSS
XCH TOP VSS cap_cmim w=6.4u l=6.4u m=4
.ends cap_array
