MiM arrays, hold-to-reference error, capacitance of each array and plate parasitics

.param freq=1meg
.csparam freq={freq}

xhold cn crn b vss mimarray_hold
xcomp t bc vss mimarray_comp
vss vss 0 0

* Held nodes at mid-supply, bottom plates at ground; one AC drive at a time
vcn cn 0 dc {vdd/2} ac 0
vcrn crn 0 dc {vdd/2} ac 0
vb b 0 dc 0 ac 0
vt t 0 dc {vdd/2} ac 0
vbc bc 0 dc 0 ac 0

.control
* Capacitance seen by a 1 V AC drive, from the current that leaves the source

* HOLD PAIR
alter @vcn[acmag] = 1
ac lin 1 $&freq $&freq
let c = -imag(i(vcn))*1e12/(2*pi*freq)
set cn = "$&c"
alter @vcn[acmag] = 0
alter @vcrn[acmag] = 1
ac lin 1 $&freq $&freq
let c = -imag(i(vcrn))*1e12/(2*pi*freq)
set crn = "$&c"

* Bottom plate with both top plates driven alike, so that no current crosses the MiM
alter @vcn[acmag] = 1
alter @vcrn[acmag] = 1
alter @vb[acmag] = 1
ac lin 1 $&freq $&freq
let c = -imag(i(vb))*1e12/(2*pi*freq)
set hold_bottom = "$&c"
let c = -imag(i(vcn))*1e12/(2*pi*freq)
set cn_top = "$&c"
alter @vcn[acmag] = 0
alter @vcrn[acmag] = 0
alter @vb[acmag] = 0

* COMPENSATION
alter @vt[acmag] = 1
ac lin 1 $&freq $&freq
let c = -imag(i(vt))*1e12/(2*pi*freq)
set comp = "$&c"
alter @vbc[acmag] = 1
ac lin 1 $&freq $&freq
let c = -imag(i(vbc))*1e12/(2*pi*freq)
set comp_bottom = "$&c"

let cn_pf = $cn
let crn_pf = $crn
let error_pct = 100*(cn_pf/crn_pf - 1)
let error_abs_pct = abs(error_pct)
let hold_bottom_pf = $hold_bottom
let cn_top_ff = 1e3*$cn_top
let comp_pf = $comp
let comp_bottom_pf = $comp_bottom
print error_pct error_abs_pct cn_pf crn_pf hold_bottom_pf cn_top_ff comp_pf comp_bottom_pf
.endc
.end
