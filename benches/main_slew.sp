Main amplifier slew rate as a follower into CL and RL, stepped by 1 V about VREF

.param vref={vdd/2}
.include azbias.spice

* KLU, because the extracted amplifier holds some 23,000 wiring resistors, on
* which the default sparse solver takes two to four times as long
.option klu

vsup vdd 0 {vdd}
bitail itail 0 i={12.5u*v(s)}
bisink vdd isink i={25u*v(s)}
bicp icp 0 i={10u*v(s)}
biaux vdd iaux i={5u*v(s)}
biout vdd iout i={35u*v(s)}
xdut inp out out ap an sa sb itail isink icp iaux iout vdd 0 azamp_main
vinp inp 0 pulse({vref-0.5} {vref+0.5} 0.2u 1n 1n 1.4u 10u)
vap ap 0 {vref}
van an 0 {vref}
cload out 0 20p
rload out mid 10k
vmid mid 0 {vref}

.control
.include slew.spice
.endc
.end
