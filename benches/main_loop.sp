Main amplifier loop gain as a follower into CL and RL

.param vref={vdd/2}
.include azbias.spice

* KLU, because the extracted amplifier holds some 23,000 wiring resistors, on
* which the default sparse solver takes two to four times as long
.option klu

vsup vdd 0 {vdd}
vref vref 0 {vref}
bitail itail 0 i={12.5u*v(s)}
bisink vdd isink i={25u*v(s)}
bicp icp 0 i={10u*v(s)}
biaux vdd iaux i={5u*v(s)}
biout vdd iout i={35u*v(s)}
xdut inp inn out ap an sa sb itail isink icp iaux iout vdd 0 azamp_main
vinp inp 0 {vref}
cload out 0 20p
rload out mid 10k
vmid mid 0 {vref}

* LOOP PROBE
vprobe inn out dc 0 ac 1

* AUXILIARY INPUTS
* AP and AN are tied to VREF through 1 TOhm, as the held nodes of the core
* loops are, and gmin is taken down to 1e-18 so that the kit's junction gmin
* does not set their level.
rap ap vref 1e12
ran an vref 1e12
.option gmin=1e-18

.control
op
print v(ap) v(an) v(out)
.include loop_gain.spice
.endc
.end
