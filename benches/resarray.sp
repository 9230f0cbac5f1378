Resistor arrays, half-to-half error of 2R and the resistance of each array

.param itest=100u
.csparam itest={itest}

x2r a m b vss resarray_2r
xbias c d vss resarray_bias
vss vss 0 0

* The halves in series, M read with no load, B and D at mid-supply
ia 0 a {itest}
vb b 0 {vdd/2}
ic 0 c {itest}
vd d 0 {vdd/2}

.control
op
let upper = v(a) - v(m)
let lower = v(m) - v(b)
let error_pct = 100*(upper/lower - 1)
let error_abs_pct = abs(error_pct)
let r2_kohm = (v(a) - v(b))/itest/1e3
let half_a_kohm = upper/itest/1e3
let half_b_kohm = lower/itest/1e3
let bias_kohm = (v(c) - v(d))/itest/1e3
print error_pct error_abs_pct r2_kohm half_a_kohm half_b_kohm bias_kohm
.endc
.end
