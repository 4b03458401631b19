.temp -40
.param vdd=1.62
.option seed=1
