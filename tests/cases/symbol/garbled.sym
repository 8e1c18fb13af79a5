v {xschem version=3.4.7 file_version=1.2
* symbol fixture: a sampler symbol cut off inside its global attributes
}
G {}
K {type=subcircuit
format="@name @pinlist sampler"
template="name=x1"
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IN dir=in}
B 5 97.5 -22.5 102.5 -1
