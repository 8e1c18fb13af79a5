* model cards that state no limit

.model stress_nmos_a nmos level = 1
+ vto       =  0.45                tox       = '4.1e-09 * 1.0'

.model stress_pmos_a pmos level = 1
+ vto       = -0.45                tox       = '4.1e-09 * 1.0'
