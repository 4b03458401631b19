* The trim circuit without the trim bit source vtrim7.

vsupply vdd 0 {vdd}
vreference vrefd 0 {vdd/2}
vtemperature temperature 0 0

* code bits
vstim0 stim0 0 {vdd}
vstim1 stim1 0 {vdd}
vstim2 stim2 0 {vdd}
vstim3 stim3 0 {vdd}
vstim4 stim4 0 {vdd}
vstim5 stim5 0 {vdd}
vstim6 stim6 0 {vdd}
vstim7 stim7 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0
vtrim6 trim6 0 0

* output
bamplifier amp 0 v = v(vrefd) + 1m
rload amp 0 10k
