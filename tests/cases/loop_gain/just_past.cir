* Two-pole loop, DC gain 1000, poles at 2.8k Hz and 1.95meg Hz
vprobe inn out dc 0 ac 1
g1 0 n1 inn 0 1m
r1 n1 0 {1000/1m}
c1 n1 0 {1/(6.283185307179586*1000/1m*2.8k)}
g2 0 n2 n1 0 1m
r2 n2 0 1k
c2 n2 0 {1/(6.283185307179586*1k*1.95meg)}
eout out 0 n2 0 -1
