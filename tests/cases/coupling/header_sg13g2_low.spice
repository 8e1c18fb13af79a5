* coupling fixture: SG13G2 model header at the best case (low) capacitor corner
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.temp 27
