* run at ss_hot, 1.71 V, 85 C
.param mismatch_factor=1
.option seed=1
.temp 85
.param vdd=1.71
.include cells.spice
