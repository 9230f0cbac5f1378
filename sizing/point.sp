Device facts of the amplifier's first cut at one point

.include point.spice
.param vref={vdd/2}

* BIAS CORE
* The mirrored branches follow the core through node s, which is 1 at tt.
vsup vdd 0 {vdd}
xn1 xd x 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={core_w} l={core_l} m={core_unit}
xn2 y x rs 0 sky130_fd_pr__nfet_g5v0d10v5 w={core_w} l={core_l} m={core_unit*core_ratio}
vcore rs rb 0
xrb rb 0 0 resarray_bias
xp1 y y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={core_pw} l={core_pl} m=2
xp2 xd y vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={core_pw} l={core_pl} m=2
vx xd x 0
.nodeset v(x)=0.8 v(y)={vdd-1.3}
bscale s 0 v={i(vcore)/icore_tt}

* INPUT STAGE
* Split-source PMOS pair with 2R, the auxiliary NMOS pair mirrored into both
* sources, folding sinks and cascode load, biased as in the amplifiers. The
* sinks' reference current enters at the output cascodes' gates and flows
* through resarray_cas to the reference cascode's gate (SC), then through the
* fold resistor to the mirror gates (SG). The fold resistor differs between the
* amplifiers, so the caller places it between SC and SG. The load's cascodes
* take their gate from diode_pcp.
.subckt stage vdd s xo1 vinp vinn vap van sc sg
+ tail=50u aux=20u sink=125u
btail tin 0 i={tail/4*v(s)}
xtail tin sa sb vdd mirror_ptail
xpair da db vinp vinn sa sb vdd ccpair_pin
x2r sa m sb 0 resarray_2r
bsink vdd vc i={sink/4*v(s)}
xsink sg xo2 xo1 vc sc da db 0 mirror_nfold
xrcas vc sc 0 resarray_cas
xload xo2 xo1 vcp lx vdd mirror_pload
bcp vcp 0 i={load_cascode*v(s)}
xcp vcp vdd diode_pcp
xaa1 ada vap as 0 sky130_fd_pr__nfet_g5v0d10v5 w={aux_w} l={aux_l}
xaa2 ada vap as 0 sky130_fd_pr__nfet_g5v0d10v5 w={aux_w} l={aux_l}
xaa3 ada vap as 0 sky130_fd_pr__nfet_g5v0d10v5 w={aux_w} l={aux_l}
xaa4 ada vap as 0 sky130_fd_pr__nfet_g5v0d10v5 w={aux_w} l={aux_l}
xab1 adb van as 0 sky130_fd_pr__nfet_g5v0d10v5 w={aux_w} l={aux_l}
xab2 adb van as 0 sky130_fd_pr__nfet_g5v0d10v5 w={aux_w} l={aux_l}
xab3 adb van as 0 sky130_fd_pr__nfet_g5v0d10v5 w={aux_w} l={aux_l}
xab4 adb van as 0 sky130_fd_pr__nfet_g5v0d10v5 w={aux_w} l={aux_l}
baux as 0 i={aux*v(s)}
vda dal 0 {vdd-aux_drop}
vma dal ada 0
vmb dal adb 0
fa vdd sa vma 1
fb vdd sb vmb 1
.ends

* OUTPUT DEVICE
* A diode replica sets the main stage's output level at VDD less the driver's Vsg.
* A second one carries 1 V / RL less, as with OUT 1 V below VREF.
vdr vddr 0 {vdd}
vdo vddo 0 {vdd}
bor gor 0 i={out_current*v(s)}
xor gor gor vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w={out_w} l={out_l} m={out_fingers}
xout od gor vddo vddo sky130_fd_pr__pfet_g5v0d10v5 w={out_w} l={out_l} m={out_fingers}
vod od 0 {vref}
bol gol 0 i={out_current*v(s) - 1/load_r}
xol gol gol vddr vddr sky130_fd_pr__pfet_g5v0d10v5 w={out_w} l={out_l} m={out_fingers}

* AUXILIARY PAIR LENGTHS
* One side of four fingers at each candidate length, for the choice of alpha_m at tt.
.subckt side vdd s vg
+ length=4
xa1 d vg sc 0 sky130_fd_pr__nfet_g5v0d10v5 w={aux_w} l={length}
xa2 d vg sc 0 sky130_fd_pr__nfet_g5v0d10v5 w={aux_w} l={length}
xa3 d vg sc 0 sky130_fd_pr__nfet_g5v0d10v5 w={aux_w} l={length}
xa4 d vg sc 0 sky130_fd_pr__nfet_g5v0d10v5 w={aux_w} l={length}
bt sc 0 i={aux_tail/2*v(s)}
vd dd 0 {vdd-aux_drop}
vs dd d 0
.ends
vga vga 0 {vref}
xl3 vdd s vga side length=3
xl3h vdd s vga side length=3.5
xl4 vdd s vga side length=4
xl4h vdd s vga side length=4.5
xl5 vdd s vga side length=5
xl5h vdd s vga side length=5.5
xl6 vdd s vga side length=6
xl7 vdd s vga side length=7
xl8 vdd s vga side length=8

* BOTH STAGES
vdm vddm 0 {vdd}
vdn vddn 0 {vdd}
elm lm 0 gor 0 1
vlm lmd lm dc 0 ac 0
vln lnd 0 dc {vref} ac 0
vom lmd om 0
von lnd on 0
xmain vddm s om vip vin vap van msc msg stage tail={main_tail} aux={aux_tail} sink={main_sink}
xfoldm msc msg 0 resarray_fold_main
xnull vddn s on vip vin vap van nsc nsg stage tail={null_tail} aux={aux_tail} sink={null_sink}
xfoldn nsc nsg 0 resarray_fold_null
vip vip 0 dc {vref} ac 0.5
vin vin 0 dc {vref} ac -0.5
vap vap 0 dc {vref} ac 0
van van 0 dc {vref} ac 0

* MAIN AMPLIFIER
* The main stage with its driver, an output sink that follows the core, C_C of
* the MiM unit, one 2R unit as the nulling resistor, and CL and RL to VREF. The
* inductor closes the follower at DC only, so that AC reads the open-loop gain.
.subckt amplifier vdd s out inp inn vap van
xstage vdd s o1 inn inp vap van sc sg stage tail={main_tail} aux={aux_tail} sink={main_sink}
xfold sc sg 0 resarray_fold_main
xdriver out o1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={out_w} l={out_l} m={out_fingers}
bsink out 0 i={out_current*v(s)}
xcc o1 z sky130_fd_pr__cap_mim_m3_1 w=12.35 l=12.35 m={comp_units}
xrz z out 0 sky130_fd_pr__res_high_po_2p85 l=33.8
cload out 0 {load_c}
rload out rl {load_r}
vrl rl 0 {vref}
.ends
vda vdda 0 {vdd}
xopen vdda s ao alp aln vap van amplifier
lservo ao aln 1e6
cservo aln 0 1
valp alp 0 dc {vref} ac 0

* A follower for the slew rate, stepped by 1 V about VREF
vdf vddf 0 {vdd}
xfollow vddf s fo fin fo vap van amplifier
vfin fin 0 pulse({vref-0.5} {vref+0.5} 0.2u 1n 1n 1.4u 10u)

* BUILT AMPLIFIERS
* Both cells as drawn, each a follower of VREF with its aux inputs at VREF and
* its own supply. The port currents are those of benches/corebias.spice, taken
* from the budget and scaled by node s like every other branch.
vbn vddbn 0 {vdd}
vbm vddbm 0 {vdd}
vbr bref 0 {vref}
bnt ntail 0 i={null_tail/4*v(s)}
bns vddbn nsink i={null_sink/4*v(s)}
bnc ncp 0 i={load_cascode*v(s)}
bna vddbn naux i={aux_tail/4*v(s)}
xanull bref bnout bnout bref bref bnsa bnsb ntail nsink ncp naux vddbn 0 azamp_null
bmt mtail 0 i={main_tail/4*v(s)}
bms vddbm msink i={main_sink/4*v(s)}
bmc mcp 0 i={load_cascode*v(s)}
bma vddbm maux i={aux_tail/4*v(s)}
bmo vddbm mout i={out_current/8*v(s)}
xamain bref bmout bmout bref bref bmsa bmsb mtail msink mcp maux mout vddbm 0 azamp_main
cbm bmout 0 {load_c}
rbm bmout bref {load_r}

* PASSIVES
* 2R and the bias resistor by a test current, the capacitors by one AC point.
xr2 r2a r2m 0 0 resarray_2r
ir2 0 r2a 100u
xrbias rba 0 0 resarray_bias
irbias 0 rba 100u
xhold ch crh 0 0 mimarray_hold
vch ch 0 dc 0 ac 0
vcrh crh 0 0
xcomp cc 0 0 mimarray_comp
vcc cc 0 dc 0 ac 0

* INJECTED CHARGE
* Three hold switches open onto 20 pF at VREF and at VREF +- SWING.
xql dl hl gq vdd holdsw
xqm dm hm gq vdd holdsw
xqh dh hh gq vdd holdsw
vdl dl 0 {vref-swing}
vdm0 dm 0 {vref}
vdh dh 0 {vref+swing}
c1 hl 0 20p
c2 hm 0 20p
c3 hh 0 20p
vgq gq 0 pulse(0 {vdd} 1u 1n 1n 1 2)

.control
* OPERATING POINT
op
let core_ua = 1e6*i(vcore)
let scale = v(s)
let r2_ohm = v(r2a)/100u
let rbias_ohm = v(rba)/100u
let core_supply_ua = -1e6*i(vsup)
let main_supply_ua = -1e6*i(vdm)
let null_supply_ua = -1e6*i(vdn)
let main_aux_supply_ua = -1e6*i(v.xmain.vda)
let null_aux_supply_ua = -1e6*i(v.xnull.vda)
let out_vsg = v(vddr) - v(gor)
let out_vsg_low = v(vddr) - v(gol)
let loop_out_v = v(ao)
let out_supply_ua = -1e6*i(vdo)
let main_vsb = v(vddm) - v(xmain.sa)
let null_vsb = v(vddn) - v(xnull.sa)
let main_fold_v = v(xmain.da)
let null_fold_v = v(xnull.da)
print core_ua scale r2_ohm rbias_ohm core_supply_ua main_supply_ua null_supply_ua
print out_supply_ua main_aux_supply_ua null_aux_supply_ua out_vsg out_vsg_low loop_out_v main_vsb null_vsb main_fold_v null_fold_v

* SATURATION OF THE BUILT AMPLIFIERS
* The script lists one finger of each group in sat_nfet and sat_pfet. A finger
* that ngspice cannot find leaves the last reading in vds and vdsat, and only the
* error it prints voids the run.
foreach dev $sat_nfet
  let vds = abs(@m.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vds])
  let vdsat = abs(@m.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  echo vds_$dev = $&vds
  echo vdsat_$dev = $&vdsat
end
foreach dev $sat_pfet
  let vds = abs(@m.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vds])
  let vdsat = abs(@m.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  echo vds_$dev = $&vds
  echo vdsat_$dev = $&vdsat
end
foreach key gm gmbs gds vth id vds vdsat css capbs capbd
  let out_{$key} = @m.xout.msky130_fd_pr__pfet_g5v0d10v5[{$key}]
  let core_{$key} = @m.xn2.msky130_fd_pr__nfet_g5v0d10v5[{$key}]
  print out_{$key} core_{$key}
  foreach length 3 3h 4 4h 5 5h 6 7 8
    let side{$length}_{$key} = @m.xl{$length}.xa1.msky130_fd_pr__nfet_g5v0d10v5[{$key}]
    print side{$length}_{$key}
  end
  foreach stage main null
    let {$stage}_pair_{$key} = @m.x{$stage}.xpair.xa1.msky130_fd_pr__pfet_g5v0d10v5[{$key}]
    let {$stage}_tail_{$key} = @m.x{$stage}.xtail.xa1.msky130_fd_pr__pfet_g5v0d10v5[{$key}]
    let {$stage}_aux_{$key} = @m.x{$stage}.xaa1.msky130_fd_pr__nfet_g5v0d10v5[{$key}]
    let {$stage}_sink_{$key} = @m.x{$stage}.xsink.xa1.msky130_fd_pr__nfet_g5v0d10v5[{$key}]
    let {$stage}_sinkc_{$key} = @m.x{$stage}.xsink.xac1.msky130_fd_pr__nfet_g5v0d10v5[{$key}]
    let {$stage}_load_{$key} = @m.x{$stage}.xload.xa1.msky130_fd_pr__pfet_g5v0d10v5[{$key}]
    let {$stage}_loadc_{$key} = @m.x{$stage}.xload.xac1.msky130_fd_pr__pfet_g5v0d10v5[{$key}]
    print {$stage}_pair_{$key} {$stage}_tail_{$key} {$stage}_aux_{$key} {$stage}_sink_{$key}
    print {$stage}_sinkc_{$key} {$stage}_load_{$key} {$stage}_loadc_{$key}
  end
end
let main_idc_ua = 1e6*i(vom)
let null_idc_ua = 1e6*i(von)
print main_idc_ua null_idc_ua

* Current the pair's drains send into their well by impact ionisation, which
* the kit models at ss and which adds to the drains' signal current
let main_pair_isub = abs(@m.xmain.xpair.xa1.msky130_fd_pr__pfet_g5v0d10v5[isub])
let null_pair_isub = abs(@m.xnull.xpair.xa1.msky130_fd_pr__pfet_g5v0d10v5[isub])
print main_pair_isub null_pair_isub

* STEERED AUXILIARY PAIR
* Fully steered, the output current moves by the range times the stage's Gm.
* Values that outlive an analysis are kept in variables, because vectors stay in
* the plot of the analysis that made them.
set main_idc = "$&main_idc_ua"
set null_idc = "$&null_idc_ua"
let steer_high = v(vip) + 1.5
let steer_low = v(vip) - 1.5
let centre = v(vip)
set steer_high = "$&steer_high"
set steer_low = "$&steer_low"
set centre = "$&centre"
alter vap dc = $steer_high
alter van dc = $steer_low
op
let main_steer_ua = 1e6*i(vom) - $main_idc
let null_steer_ua = 1e6*i(von) - $null_idc
print main_steer_ua null_steer_ua
alter vap dc = $centre
alter van dc = $centre

* TRANSCONDUCTANCES AND OUTPUT RESISTANCE AT 10 HZ
ac lin 1 10 10
let main_gm_us = 1e6*real(i(vom))
let null_gm_us = 1e6*real(i(von))
print main_gm_us null_gm_us
alter vip acmag=0
alter vin acmag=0
alter vap acmag=0.5
alter van acmag=0.5
alter van acphase=180
ac lin 1 10 10
let main_gm_aux_us = 1e6*real(i(vom))
let null_gm_aux_us = 1e6*real(i(von))
print main_gm_aux_us null_gm_aux_us
alter vap acmag=0
alter van acmag=0
alter vlm acmag=1
alter vln acmag=1
ac lin 1 10 10
let main_rout_mohm = 1e-6/real(i(vom))
let null_rout_mohm = 1e-6/real(i(von))
print main_rout_mohm null_rout_mohm
alter vlm acmag=0
alter vln acmag=0

* OPEN-LOOP GAIN OF THE MAIN AMPLIFIER
alter valp acmag=1
ac dec 40 100 100meg
meas ac loop_ugb_hz when vdb(ao)=0
let loop_phase_rad = cph(ao)
meas ac loop_phase find loop_phase_rad when vdb(ao)=0
meas ac loop_gain_db find vdb(ao) at=100
let loop_ugb_mhz = loop_ugb_hz/1e6
let loop_pm_deg = 180 + loop_phase*180/pi
print loop_ugb_mhz loop_pm_deg
alter valp acmag=0
alter vch acmag=1
alter vcc acmag=1
ac lin 1 1e6 1e6
let hold_pf = 1e12*abs(imag(i(vch)))/(2*pi*1e6)
let comp_pf = 1e12*abs(imag(i(vcc)))/(2*pi*1e6)
print hold_pf comp_pf

* INJECTED CHARGE
tran 10n 3u
meas tran low_before find v(hl) at=0.99u
meas tran low_after find v(hl) at=2u
meas tran mid_before find v(hm) at=0.99u
meas tran mid_after find v(hm) at=2u
meas tran high_before find v(hh) at=0.99u
meas tran high_after find v(hh) at=2u
let charge_low_fc = 20e3*(low_after - low_before)
let charge_mid_fc = 20e3*(mid_after - mid_before)
let charge_high_fc = 20e3*(high_after - high_before)
print charge_low_fc charge_mid_fc charge_high_fc

* SLEW RATE, 20 % TO 80 % OF EACH STEP
let step_low = $centre - 0.3
let step_high = $centre + 0.3
meas tran rise_low when v(fo)=$&step_low rise=1
meas tran rise_high when v(fo)=$&step_high rise=1
meas tran fall_high when v(fo)=$&step_high fall=1
meas tran fall_low when v(fo)=$&step_low fall=1
let rise_vus = 0.6e-6/(rise_high - rise_low)
let fall_vus = 0.6e-6/(fall_low - fall_high)
print rise_vus fall_vus
.endc

.end
