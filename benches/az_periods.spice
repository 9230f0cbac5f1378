* CLOCKED TRANSIENT
* Six periods, or AZ_PERIODS where the deck sets it
let periods = 6
if $?az_periods
  let periods = $az_periods
end
let period = 100u
let stop = periods*period
tran 0.1u $&stop
let excess = v(out) - v(mid)

* FINAL VALUE OVER THE LAST FOUR PERIODS
* OUT less VDD/2 over the gain of 10, in uV
let start = (periods - 4)*period
meas tran final avg excess from=$&start to=$&stop
meas tran supply avg i(vsup) from=$&start to=$&stop
let signed_uv = 1e5*final
let offset_uv = abs(signed_uv)
let idd_ma = -1e3*supply

* SETTLING
* The count of periods after which every period's mean stays within 10 % of
* the final value
let settle_periods = periods
let k = periods - 1
while k >= 0
  let start = k*period
  let end = start + period
  meas tran mean avg excess from=$&start to=$&end
  let residual = 1e5*mean
  echo period $&k residual $&residual uV
  if abs(residual - signed_uv) > 0.1*offset_uv
    break
  end
  let settle_periods = k
  let k = k - 1
end
print offset_uv signed_uv idd_ma settle_periods
