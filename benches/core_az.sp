Auto-zeroed signal path at a gain of 10, residual offset and supply current

.param vref={vdd/2}
.include azbias.spice
.include corebias.spice
.include clock.spice

vsup vdd 0 {vdd}
vref vref 0 {vref}
vinp inp 0 {vref}
xdut vdd 0 inp inn out vref phi1n phi2n mtail msink mcp maux mout ntail nsink ncp naux azamp_core
rfb out inn 90k
rgnd inn vref 10k
rload out mid 10k
cload out 0 20p
vmid mid 0 {vref}

* Cm and Crm are not driven until phase 2, so they start at VREF.
.ic v(xdut.hold_m)={vref} v(xdut.ref_m)={vref}

.control
.include az_periods.spice
.endc
.end
