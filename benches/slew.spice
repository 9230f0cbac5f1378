* STEP RESPONSE
tran 10n 3u

* STEP LEVELS
* The input's first value and its greatest give the step, and each edge of OUT
* is read from 20 % to 80 % of it. A step under 1 mV voids the run on purpose,
* by naming a vector that does not exist.
meas tran in_low find v(inp) at=0
meas tran in_high max v(inp)
let step_v = in_high - in_low
if step_v < 1m
  let step_v = no_input_step
end
let level_low = in_low + 0.2*step_v
let level_high = in_low + 0.8*step_v
let level_mid = in_low + 0.5*step_v

* EDGES
* Each edge of OUT is searched from the input's own crossing of half the step,
* so that ringing after one edge is not read as the next.
meas tran in_rise when v(inp)=level_mid rise=1
meas tran in_fall when v(inp)=level_mid fall=1
meas tran rise_low when v(out)=level_low rise=1 td=in_rise
meas tran rise_high when v(out)=level_high rise=1 td=in_rise
meas tran fall_high when v(out)=level_high fall=1 td=in_fall
meas tran fall_low when v(out)=level_low fall=1 td=in_fall
let rise_vus = 1e-6*(level_high - level_low)/(rise_high - rise_low)
let fall_vus = 1e-6*(level_high - level_low)/(fall_low - fall_high)
let slew_vus = min(rise_vus, fall_vus)
print rise_vus fall_vus slew_vus
