* SWITCH DRIVES
* Phase 1 holds at t = 0, so the operating point is the nulling amplifier
* nulling itself. Each switch conducts while its drive is low, and the phases
* stay GAP apart.
.param period=100u gap=200n edge=10n
vphi1 phi1n 0 pulse(0 {vdd} {period/2-gap-edge} {edge} {edge} {period/2+2*gap-edge} {period})
vphi2 phi2n 0 pulse({vdd} 0 {period/2+gap} {edge} {edge} {period/2-2*gap-edge} {period})
