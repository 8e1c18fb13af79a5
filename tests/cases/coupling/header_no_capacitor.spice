* coupling fixture: a model header that loads no capacitor corner
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include /pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /pdk/sky130A/libs.tech/combined/corners/ff.spice
.temp -40
.param vdd=1.98
