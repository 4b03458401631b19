* A stimulus DAC of 2 uA a code that follows its code through a 10 us lag.
.param vdd=1.8

btarget target 0 v = 2*v(stim_code)
rlag target lag 10k
clag lag 0 1n
bdac 0 posst i = v(en) > 0.9 ? 1u*v(lag) : 36p
rtop top 0 1k
xdac en probe

.subckt probe en
bgate gate 0 v = 1.8 - v(en)
rgate gate 0 1k
.ends probe
