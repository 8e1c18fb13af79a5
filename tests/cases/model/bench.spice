* bench parameters of the model test case
.param hold_load=250f
.param external_load=30f
