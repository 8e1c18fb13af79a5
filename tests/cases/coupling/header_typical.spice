* coupling fixture: SKY130 model header at the typical capacitor corner
.param corner_factor=1
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 27
.param vdd=1.8
.include "/work/build/sky130/bench.spice"
