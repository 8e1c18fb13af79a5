* symbol fixture: a sampler whose ports run onto a continuation line
.subckt sampler IN HOLD TRACK IBIAS
+ VDD VSS SUB
Xfollower IN S IBIAS VDD VSS SUB follower
.ends sampler
