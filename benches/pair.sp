PMOS input pair offset and transconductance

.param vcm={vdd/2} vdrain=1 ibias=50u rdeg=2k
.param servo_gain=1e3 servo_res=1e12 trim_range=0.1

* DEVICE UNDER TEST
xdut da db ga gb sa sb vdd ccpair_pin

* SUPPLY AND BIAS
vsup vdd 0 {vdd}
isa vdd sa {ibias}
isb vdd sb {ibias}
rdeg sa sb {rdeg}

* DRAINS, HELD AND MEASURED
vda da 0 {vdrain}
vdb db 0 {vdrain}

* GATE DRIVE
* The trim is bounded to 100 mV because an unbounded one let ngspice settle some samples with
* the gates near 100 V. A sample whose offset is outside the range fails the residual test below.
vcm cm 0 {vcm}
bga gax cm v = 0.5*{trim_range}*tanh(v(trim)*1m/{trim_range})
bgb gb cm v = -0.5*{trim_range}*tanh(v(trim)*1m/{trim_range})
vstim ga gax dc 0 ac 1

* OFFSET SERVO
* The servo node carries the offset in mV, so its Newton tolerance of 1 uV is 1 nV at the gates.
* Its gain is 1e15 mV/A at DC, and the capacitor opens the loop well below the 1 Hz probe.
bservo 0 trim i = {servo_gain}*(i(vda)-i(vdb))
rservo trim 0 {servo_res}
cservo trim 0 1

.control
op
let offset_mv = 1000*(v(ga)-v(gb))
let offset_abs_mv = abs(offset_mv)
let vsg_v = v(sa)-v(ga)
let id_ua = 1e6*i(vda)
let imbalance = i(vda)-i(vdb)
print offset_mv offset_abs_mv vsg_v id_ua

* TRANSCONDUCTANCE
* Side B's gate is still, so its source-to-drain response gives gm+gmbs+gds. The ideal
* current sources force ia = -ib, and side A's gm follows from the two source voltages.
ac lin 1 1 1
let gs_b = real(i(vdb))/real(v(sb))
let gm_us = 1e6*gs_b*real(v(sa)+v(sb))
let gm_pair_us = 1e6*abs(real(i(vda)-i(vdb)))
print gm_us gm_pair_us

* SERVO RESIDUAL
let residual_nv = 1e9*abs(op1.imbalance)/(gm_pair_us*1e-6)
if residual_nv > 10
  echo Error: the offset servo left $&residual_nv nV of input offset
end
.endc

.end
