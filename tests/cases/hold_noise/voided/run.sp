* run at tt, 5 V, 27 C
.param MC_MM_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.option seed=1 reltol=1e-6
.temp 26.85
.param vdd=5.0
.include cells.spice
xnoise dn hn 0 vdd holdsw
vdn dn 0 dc {vref} ac 1
cn hn 0 {chold}
.control
noise v(hn) vdn lin 1 1k 1k
let noise_nv = 1e9*onoise_spectrum
print noise_nv
foreach celsius 27 85
option temp=$celsius
op
end
.endc
.end
