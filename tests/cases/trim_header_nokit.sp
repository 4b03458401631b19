.include nokit/models.spice
.temp 27
.param vdd=1.8
.option seed=1
