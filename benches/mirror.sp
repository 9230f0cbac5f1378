NMOS folding mirror, sink-to-sink and reference-to-sink error, output resistance

.param iref=31.25u vcas=2.1 vcasr=1.7 vout={vdd/2} dv=0.1
.csparam iref={iref}
.csparam dv={dv}

* The reference's cascode gate sits one resistor drop under the outputs', as in
* the amplifiers.
xdut in out1 out2 vc vcr x1 x2 0 mirror_nfold
vsup vdd 0 {vdd}
iref vdd in {iref}
vvc vc 0 {vcas}
vvcr vcr 0 {vcasr}
vo1 out1 0 {vout}
vo2 out2 0 {vout}

.control
* The error that sets the amplifier's offset is the one between the two sinks.
* The reference-to-sink error moves only the bias.
op
let iout1 = -i(vo1)
let iout2 = -i(vo2)
let error_pct = 100*(iout1/iout2 - 1)
let error_abs_pct = abs(error_pct)
let ratio = iout1/iref
let ref_error_pct = 100*(ratio/4 - 1)
let iout_ua = 1e6*iout1
let vx_v = v(x1)
let vin_v = v(in)
print error_pct error_abs_pct ratio ref_error_pct iout_ua vx_v vin_v
let high = v(out1) + dv
let low = v(out1) - dv
set high = "$&high"
set low = "$&low"

* OUTPUT RESISTANCE
alter vo1 dc=$high
op
let current = -i(vo1)
set current = "$&current"
alter vo1 dc=$low
op
let rout_mohm = 2*dv/($current + i(vo1))/1e6
print rout_mohm
.endc
.end
