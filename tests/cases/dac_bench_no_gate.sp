* The stimulus DAC of the known case without the subcircuit that holds the node gate.
.param vdd=1.8

bdac 0 posst i = v(en) > 0.9 ? 2u*v(stim_code) : 36p
rtop top 0 1k
