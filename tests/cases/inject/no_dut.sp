A bench with no device under test
vsup vdd 0 5
.control
op
.endc
.end
