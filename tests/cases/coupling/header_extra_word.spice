* coupling fixture: a capacitor corner line with a stray word
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include /pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice low
.include /pdk/sky130A/libs.tech/combined/corners/ff.spice
.temp -40
