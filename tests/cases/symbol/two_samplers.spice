* symbol fixture: a netlist that holds the sampler twice
.subckt sampler IN HOLD TRACK IBIAS VDD VSS SUB
Xfollower IN S IBIAS VDD VSS SUB follower
.ends sampler
.SUBCKT SAMPLER IN HOLD TRACK IBIAS VDD VSS SUB
Xfollower IN S IBIAS VDD VSS SUB follower
.ENDS SAMPLER
