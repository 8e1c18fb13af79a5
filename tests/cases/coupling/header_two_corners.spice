* coupling fixture: a model header at the low and high capacitor corners
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include /pdk/sky130A/libs.tech/combined/corners/ff.spice
.include /pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.temp -40
