Main amplifier open-loop gains, offset and correction range, into CL and RL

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
xdut inp inn out ap an sa sb itail isink icp iaux iout vdd 0 azamp_main
vinp inp 0 dc {vref} ac 1
vap ap 0 dc {vref} ac 0
van an 0 dc {vref} ac 0
cload out 0 20p
rload out mid 10k
vmid mid 0 {vref}

* DC SERVO
* OUT drives INN through 1e9 H, so the amplifier is a follower at DC and open
* above a few mHz, where the 1 F capacitor holds INN at AC ground.
lservo out inn 1e9
cservo inn 0 1

.control
.include open_loop.spice
.endc
.end
