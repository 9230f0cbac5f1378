Loop gain of the auto-zeroed signal path as a follower, clock held in phase 2

.param vref={vdd/2}
.include azbias.spice
.include corebias.spice
vphi1 phi1n 0 {vdd}
vphi2 phi2n 0 0
.include loop.spice
.end
