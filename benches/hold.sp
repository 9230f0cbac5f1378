Hold switch leakage, injected charge, on-resistance, noise and low pass limit

.param vref={vdd/2} chold=20p edge=1n
.csparam chold={chold}

vsup vdd 0 {vdd}

* LEAKAGE AND ON-RESISTANCE
* The held node sits 0 V (leakage) or 1 mV (on-resistance) above the driven side.
xdut d h g vdd holdsw
vd d 0 {vref}
vdh h d 0
vg g 0 {vdd}

* INJECTED CHARGE
xinj dq hq gq vdd holdsw
vdq dq 0 {vref}
vgq gq 0 pulse(0 {vdd} 1u {edge} {edge} 1 2)
cq hq 0 {chold}

* LOW PASS LIMIT
* The held node starts at VREF, and at 1 us the switch closes onto a lower target for
* the 25 us of the shortest phase. 1 GOhm keeps the node defined while the switch is
* open. A larger one let the node float up to VDD on its own leakage at 150 C.
xpass tp hp gp vdd holdsw
vtp tp 0 {vref}
vgp gp 0 pulse({vdd} 0 1u {edge} {edge} 1 2)
cp hp 0 {chold}
rp hp tp 1e9
.ic v(hp)={vref}

* NOISE
xnoise dn hn 0 vdd holdsw
vdn dn 0 dc {vref} ac 1
cn hn 0 {chold}

.control
* Values that outlive an analysis are kept in variables, because vectors stay in
* the plot of the analysis that made them.

* LEAKAGE AT THE CORNER
* Read at gmin 1e-18, so that it is the junctions and not gmin times V. The gmin part
* comes from a second reading at 100 times that gmin.
option gmin=1e-18 abstol=1e-16
op
let vref = v(d)
let vdd = v(vdd)
let leak = abs(i(vdh))
set vref = "$&vref"
set vdd = "$&vdd"
set leak = "$&leak"
option gmin=1e-16
op
let leak_pa = 1e12*$leak
let leak_gmin_pa = 1e12*(abs(i(vdh)) - $leak)/99
let leak_gmin_pct = 100*leak_gmin_pa/leak_pa
print leak_pa leak_gmin_pa leak_gmin_pct
option gmin=1e-12 abstol=1e-12

* ON-RESISTANCE
alter vg dc=0
alter vdh dc=1m
dc vd 1.5 3.5 0.25
let ron = 1e-6/abs(i(vdh))
meas dc ron_1v50_kohm find ron at=1.5
meas dc ron_2v00_kohm find ron at=2.0
meas dc ron_2v50_kohm find ron at=2.5
meas dc ron_3v00_kohm find ron at=3.0
meas dc ron_3v50_kohm find ron at=3.5

* THRESHOLD AT THE HELD NODE'S BIAS
* Extrapolated from the channel conductance at two gate voltages, for the charge estimate.
alter vd dc=$vref
op
let ron_kohm = 1e-6/abs(i(vdh))
let conductance = abs(i(vdh))/1m
set conductance = "$&conductance"
print ron_kohm
alter vg dc=0.25
op
let vsg_v = $vref
let vdd_v = $vdd
let vt_v = $vref - 0.25*$conductance/($conductance - abs(i(vdh))/1m)
print vsg_v vt_v vdd_v
alter vg dc=$vdd
alter vdh dc=0

* INJECTED CHARGE
tran 1n 3u
meas tran before find v(hq) at=0.99u
meas tran after find v(hq) at=2u
let charge_signed_fc = 1e15*chold*(after - before)
let charge_fc = abs(charge_signed_fc)
print charge_fc charge_signed_fc

* LOW PASS LIMIT
* Bisection on the target, between VREF and 1.25 V below it, to 5 mV. A target is
* passed when the held node ends within 10 uV of it.
let lowest = $vref - 1.25
set low = "$&lowest"
set high = "$vref"
set target = "$low"
set steps = 0
while $steps le 8
  alter vtp dc=$target
  tran 10n 26.1u
  meas tran held find v(hp) at=26u
  let error = abs(held - $target)
  if error le 10u
    set high = "$target"
  else
    set low = "$target"
  end
  if $steps eq 0
    if error le 10u
      echo floor of the search passed
      break
    end
  end
  let middle = ($low + $high)/2
  set target = "$&middle"
  let steps = $steps + 1
  set steps = "$&steps"
end
let pass_low_v = $high
print pass_low_v

* NOISE
noise v(hn) vdn lin 1 1k 1k
let noise_nv = 1e9*onoise_spectrum
print noise_nv

* LEAKAGE FROM 27 C TO 150 C
* Last, because it leaves the temperature changed.
option gmin=1e-18 abstol=1e-16
foreach celsius 27 85 125 150
  option temp=$celsius
  op
  let leak = abs(i(vdh))
  set leak = "$&leak"
  option gmin=1e-16
  op
  let reading = 1e12*$leak
  let share = 100*(abs(i(vdh)) - $leak)/99/$leak
  echo leak_{$celsius}c_pa = $&reading
  echo gmin_{$celsius}c_pct = $&share
  option gmin=1e-18
end
.endc
.end
