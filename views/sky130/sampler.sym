v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* sampler.sym    Sampler symbol, written by huetap.views.symbol
* ----------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist sampler"
template="name=x1"
spice_sym_def="* sampler subcircuit in netlists/sky130/sampler.spice"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 -100 -20 -80 -20 {}
L 4 80 -20 100 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 0 -80 0 -60 {}
L 4 -20 60 -20 80 {}
L 4 20 60 20 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=HOLD dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=TRACK dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=IBIAS dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=VSS dir=inout}
B 5 17.5 77.5 22.5 82.5 {name=SUB dir=inout}
T {@name} -80 -74 0 0 0.2 0.2 {}
T {sampler} 0 -16 0 0 0.3 0.3 {hcenter=true}
T {sky130} 0 4 0 0 0.2 0.2 {hcenter=true}
T {IN} -75 -24 0 0 0.2 0.2 {}
T {HOLD} 75 -24 0 1 0.2 0.2 {}
T {TRACK} -75 -4 0 0 0.2 0.2 {}
T {IBIAS} -75 16 0 0 0.2 0.2 {}
T {VDD} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {VSS} -20 46 0 0 0.2 0.2 {hcenter=true}
T {SUB} 20 46 0 0 0.2 0.2 {hcenter=true}
