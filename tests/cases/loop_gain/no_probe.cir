* Two-pole loop with no probe, so that INN is missing
vdrive in 0 dc 0 ac 1
g1 0 n1 in 0 1m
r1 n1 0 1meg
c1 n1 0 {1/(6.283185307179586*1meg*3.5k)}
eout out 0 n1 0 -1
