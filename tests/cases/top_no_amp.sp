* The known channel without the amplifier output amp.

vreference vrefd 0 0.6
vmid mid 0 0.5
bsig sig 0 v = 0.5 + (time < 1.2m ? 15m : 0)
bout out 0 v = 0.6 - 1.5m + 19.8*(v(sig) - v(mid))*(time < 1.1m ? 0.995 : 1)
vready ready 0 pwl(0 0 0.95m 0 0.9501m 1.8)
rsig sig 0 1k
rout out 0 1k
