A bench of another cell
vsup vdd 0 5
xdut vdd 0 a b azamp_main
.control
op
.endc
.end
