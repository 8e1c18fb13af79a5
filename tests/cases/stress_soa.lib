* model cards stating unequal limits: the a cards hold gs at 1.6 V and ds
* at 1.5 V, the b cards the reverse, and the gate cards only gs and ds

.model stress_nmos_a nmos level = 1
+ vto       =  0.45                tox       = '4.1e-09 * 1.0'
* limits
+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.5 VDB_MAX = 1.6 VSB_MAX = 1.6

.model stress_nmos_b nmos level = 1
+ vto       =  0.45                tox       = '4.1e-09 * 1.0'
+ vgs_max = 1.5 vgd_max = 1.6 vgb_max = 1.6
+ vds_max = 1.6 vdb_max = 1.6 vsb_max = 1.6

.MODEL stress_pmos_a pmos (level=1 vto=-0.45
+ VGS_MAX=1.6 VGD_MAX=1.6 VGB_MAX=1.6 VDS_MAX=1.5 VDB_MAX=1.6 VSB_MAX=1.6)

.MODEL stress_pmos_b pmos (level=1 vto=-0.45
+ VGS_MAX=1.5 VGD_MAX=1.6 VGB_MAX=1.6 VDS_MAX=1.6 VDB_MAX=1.6 VSB_MAX=1.6)

.model stress_nmos_gate nmos level = 1 vto = 0.45
+ VGS_MAX = 1.6 VDS_MAX = 1.5

.model stress_pmos_gate pmos level = 1 vto = -0.45
+ VGS_MAX = 1.5 VDS_MAX = 1.6
