Hold switch leakage against temperature

.include point.spice

* The switch's devices come with point.spice. The held node sits at VREF with the
* drain at VREF too, so that the reading is the held diffusion's junction.
vsup vdd 0 {vdd}
vd d 0 {vdd/2}
vh h 0 {vdd/2}
vg g 0 {vdd}

.control
option gmin=1e-18 abstol=1e-16
foreach celsius 27 85 125 150
  option temp=$celsius
  op
  let leak = 1e12*abs(i(vh))/switches
  set leak = "$&leak"
  option gmin=1e-16
  op
  let leak_{$celsius}c_pa = $leak
  let gmin_{$celsius}c_pct = 100*(1e12*abs(i(vh))/switches - $leak)/99/$leak
  print leak_{$celsius}c_pa gmin_{$celsius}c_pct
  option gmin=1e-18
end
.endc

.end
