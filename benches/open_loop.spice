* OFFSET
* The follower's output less its input is the input-referred offset.
op
let offset_mv = 1000*(v(out)-v(inp))
let offset_abs_mv = abs(offset_mv)
let centre = v(inp)
set offset = "$&offset_mv"
set centre = "$&centre"
print offset_mv offset_abs_mv

* GAINS AT 1 HZ
* The dominant pole of either amplifier lies well above 1 Hz.
ac lin 1 1 1
let gain_db = db(v(out))
print gain_db
alter vinp acmag=0
alter vap acmag=0.5
alter van acmag=0.5
alter van acphase=180
ac lin 1 1 1
let aux_db = db(v(out))
print aux_db
alter vap acmag=0
alter van acmag=0

* CORRECTION RANGE
* The auxiliary inputs are steered 1.5 V each way about VREF, which turns the
* pair fully, and the range is the lesser shift of the input-referred offset.
let high = $centre + 1.5
let low = $centre - 1.5
set high = "$&high"
set low = "$&low"
alter vap dc=$high
alter van dc=$low
op
let up = 1000*(v(out)-v(inp)) - $offset
set up = "$&up"
alter vap dc=$low
alter van dc=$high
op
let down = 1000*(v(out)-v(inp)) - $offset
let range_up_mv = $up
let range_down_mv = down
let range_mv = min(abs(range_up_mv), abs(range_down_mv))
print range_up_mv range_down_mv range_mv
