PMOS cascode load, output-to-input error and output resistance

.param iload=42.5u vcas=2.05 vout={vdd/2} dv=0.1
.csparam iload={iload}
.csparam dv={dv}

xdut in out1 vc x1 vdd mirror_pload
vsup vdd 0 {vdd}
iin in 0 {iload}
vvc vc 0 {vdd-vcas}
vo1 out1 0 {vout}

.control
op
let iout1 = i(vo1)
let error_pct = 100*(iout1/iload - 1)
let error_abs_pct = abs(error_pct)
let iout_ua = 1e6*iout1
let vx_v = v(vdd) - v(x1)
let vin_v = v(vdd) - v(in)
print error_pct error_abs_pct iout_ua vx_v vin_v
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
