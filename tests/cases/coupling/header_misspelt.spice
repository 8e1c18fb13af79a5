* coupling fixture: a misspelt capacitor corner beside a readable one
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_cap_hihg.spice
.include /pdk/sky130A/libs.tech/combined/corners/ff.spice
.include /pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.temp -40
