Auto-zeroed signal path at a gain of 10 from power-up, supply ramped from 0 V in 10 us

.param vref={vdd/2}
.include ../../benches/azbias.spice
.include ../../benches/corebias.spice
.include ../../benches/clock.spice

* Every source starts at 0 V, so the operating point at t = 0 has every node,
* the four held nodes among them, at 0 V.
vsup vdd 0 pwl(0 0 10u {vdd})
vref vref 0 pwl(0 0 10u {vref})
vinp inp 0 pwl(0 0 10u {vref})
xdut vdd 0 inp inn out vref phi1n phi2n mtail msink mcp maux mout ntail nsink ncp naux azamp_core
rfb out inn 90k
rgnd inn vref 10k
rload out mid 10k
cload out 0 20p
vmid mid 0 pwl(0 0 10u {vref})

.control
set az_periods = 20
.include ../../benches/az_periods.spice
.endc
.end
