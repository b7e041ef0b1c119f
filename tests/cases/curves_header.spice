* tt
.param mismatch_factor=1
.option seed=1
.temp 27
.param vdd=1.8
