* LOOP GAIN
* Read across the probe as -v(out)/v(inn), at its first crossing of 0 dB
ac dec 40 10 100meg
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_phase = 180*cph(loop)/pi
meas ac ugb_hz when loop_db=0
meas ac phase_deg find loop_phase at=ugb_hz
let ugb_mhz = ugb_hz/1e6
let pm_deg = 180 + phase_deg
print ugb_mhz pm_deg
