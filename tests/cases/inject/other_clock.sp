A bench whose clock comes from its own sources
vphi1 phi1n 0 pulse(0 5 50u 10n 10n 50u 100u)
xdut vdd 0 a b azamp_core
.control
op
.endc
.end
