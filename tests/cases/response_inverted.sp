* The known channel with its output falling as the bridge rises.

vreference vrefd 0 0.6
vmid mid 0 0.5
bsig sig 0 v = 0.5 + 1u + 0.15625m*(time < 0.4m ? 0 : 96 + 30*sin(2*pi*2k*(time - 0.4m)))
vclock clk 0 pulse(0 1 0 0.1n 0.1n 2.4999u 5u)
bout out 0 v = 0.6 + (1 - v(clk))*(-2.3m - 0.15625m*(time < 0.4m ? 0 : 20*96 + 14*30*sin(2*pi*2k*(time - 0.4m) - 0.7)))
rsig sig 0 1k
rclock clk 0 1k
rout out 0 1k
