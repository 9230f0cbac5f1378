vsup vdd 0 {vdd}
vref vref 0 {vref}
vinp inp 0 {vref}
xdut vdd 0 inp inn out vref phi1n phi2n mtail msink mcp maux mout ntail nsink ncp naux azamp_core
rload out mid 10k
cload out 0 20p
vmid mid 0 {vref}

* LOOP PROBE
* The follower's feedback passes through the probe, and INN is a gate, so the
* voltage ratio across it is the loop gain.
vprobe inn out dc 0 ac 1

* HELD NODES
* Each held node is tied to VREF through 1 TOhm. gmin is taken down to 1e-18,
* because the kit's junction gmin of 1e-12 S a device would otherwise hold
* the held nodes near VDD, not at VREF.
rhn xdut.hold_n vref 1e12
rrn xdut.ref_n vref 1e12
rhm xdut.hold_m vref 1e12
rrm xdut.ref_m vref 1e12
.option gmin=1e-18

.control
op
print v(xdut.hold_n) v(xdut.ref_n) v(xdut.hold_m) v(xdut.ref_m) v(out)
.include loop_gain.spice
.endc
