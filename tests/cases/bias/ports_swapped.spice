* bias fixture: a sampler whose VDD and VSS ports are swapped
.subckt sampler IN HOLD TRACK IBIAS VSS VDD SUB
Xfollower IN S IBIAS VDD VSS SUB follower
.ends sampler
