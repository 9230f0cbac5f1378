PMOS tail mirror, tail-to-tail and reference-to-tail error, output resistance

.param iref=15u vdrop=1.0 dv=0.1
.csparam iref={iref}
.csparam dv={dv}

xdut in out1 out2 vdd mirror_ptail
vsup vdd 0 {vdd}
iin in 0 {iref}
vo1 out1 0 {vdd-vdrop}
vo2 out2 0 {vdd-vdrop}

.control
* The tails feed the two sources of the split-source input pair, whose
* mismatch sets the offset. The reference-to-tail error moves only the bias.
op
let iout1 = i(vo1)
let iout2 = i(vo2)
let error_pct = 100*(iout1/iout2 - 1)
let error_abs_pct = abs(error_pct)
let ratio = iout1/iref
let ref_error_pct = 100*(ratio/4 - 1)
let iout_ua = 1e6*iout1
let vin_v = v(vdd) - v(in)
print error_pct error_abs_pct ratio ref_error_pct iout_ua vin_v
let high = v(out1) + dv
let low = v(out1) - dv
set high = "$&high"
set low = "$&low"

* OUTPUT RESISTANCE
alter vo1 dc=$high
op
let current = i(vo1)
set current = "$&current"
alter vo1 dc=$low
op
let rout_mohm = 2*dv/(i(vo1) - $current)/1e6
print rout_mohm
.endc
.end
