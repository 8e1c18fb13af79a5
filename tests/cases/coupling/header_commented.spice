* coupling fixture: a commented-out high corner above the low corner
*.include /pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include /pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.temp -40
