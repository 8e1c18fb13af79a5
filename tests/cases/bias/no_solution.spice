* bias fixture: a sampler whose operating point has no solution, two sources across S
.subckt sampler IN HOLD TRACK IBIAS VDD VSS SUB
RMR VDD IBIAS 10k
VFIRST S VSS 0.5
VSECOND S VSS 0.6
RMB VDD S 5k
.ends sampler
