.param vdd=1.8
.option gmin=1e-15
.temp 25
