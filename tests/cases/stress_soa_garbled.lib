* model cards whose nmos drain-to-source limit is garbled

.model stress_nmos_a nmos level = 1
+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6.0 VDB_MAX = 1.6 VSB_MAX = 1.6

.model stress_pmos_a pmos level = 1
+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.6 VSB_MAX = 1.6
