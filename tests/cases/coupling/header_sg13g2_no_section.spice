* coupling fixture: an SG13G2 capacitor library without its section
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib
.temp 27
