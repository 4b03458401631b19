* A stimulus DAC of 2 uA a code, with 1 uA more from code 128 on, that follows its code at once,
* and draws 36 pA with EN low. Its gate sits at VDD less EN.
.param vdd=1.8

bdac 0 posst i = v(en) > 0.9 ? 2u*v(stim_code) + 1u*(v(stim_code) > 127.5 ? 1 : 0) : 36p
rtop top 0 1k
xdac en probe

.subckt probe en
bgate gate 0 v = 1.8 - v(en)
rgate gate 0 1k
.ends probe
