* The trim circuit's parameters and reference, with the output on a node named out.

.param s0=1 s1=1 s2=1 s3=1 s4=1 s5=1 s6=1 s7=1
.param t0=0 t1=0 t2=0 t3=0 t4=0 t5=0 t6=0 t7=1
.param sensor_temp=0

vsupply vdd 0 {vdd}
vreference vrefd 0 {vdd/2}
bamplifier out 0 v = v(vrefd) + 1m
rload out 0 10k
