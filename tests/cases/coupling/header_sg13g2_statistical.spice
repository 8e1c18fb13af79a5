* coupling fixture: an SG13G2 capacitor section with no fixed skew
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_stat
.temp 27
