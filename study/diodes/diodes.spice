Bias diodes: Vgs of the old single devices and of finger shapes (design review C13)

* The runner writes corner.spice with the model section, .temp and vsup.
* Fingers are one instance with m, which is the same at DC as one instance
* a finger. A candidate's name is its device, fingers and finger width.
.include corner.spice

vdd vdd 0 {vsup}

* diode_ncn, the folding cascode's gate: 9.375 uA in the nulling amplifier (a)
* and 12.5 uA in the main amplifier (b)
.subckt ncn a b w=1 l=1 fingers=2
ia 0 a 9.375u
ib 0 b 12.5u
xa a a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l} m={fingers}
xb b b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={w} l={l} m={fingers}
.ends

* diode_pcp, the load cascode's gate, 10 uA
.subckt pcp d vdd w=1 l=1 fingers=2
i d 0 10u
x d d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l} m={fingers}
.ends

* NFET CANDIDATES
xncn_old ncn_old_a ncn_old_b ncn w=0.625 l=4 fingers=1
xncn_drawn ncn_drawn_a ncn_drawn_b ncn w=0.5 l=6.4 fingers=2
xncn_w042 ncn_w042_a ncn_w042_b ncn w=0.42 l=5.38 fingers=2
xncn_w060 ncn_w060_a ncn_w060_b ncn w=0.6 l=7.62 fingers=2
xncn_w061 ncn_w061_a ncn_w061_b ncn w=0.61 l=7.77 fingers=2
xncn_w062 ncn_w062_a ncn_w062_b ncn w=0.62 l=7.9 fingers=2
xncn_w063 ncn_w063_a ncn_w063_b ncn w=0.63 l=8.05 fingers=2
xncn_f4w062 ncn_f4w062_a ncn_f4w062_b ncn w=0.62 l=15.9 fingers=4

* PFET CANDIDATES
xpcp_old pcp_old vdd pcp w=1.67 l=6 fingers=1
xpcp_drawn pcp_drawn vdd pcp w=0.84 l=6 fingers=2
xpcp_w100 pcp_w100 vdd pcp w=1.0 l=7.36 fingers=2
xpcp_w154 pcp_w154 vdd pcp w=1.54 l=10.88 fingers=2
xpcp_w156 pcp_w156 vdd pcp w=1.56 l=11.02 fingers=2
xpcp_w158 pcp_w158 vdd pcp w=1.58 l=11.16 fingers=2
xpcp_w160 pcp_w160 vdd pcp w=1.6 l=11.3 fingers=2
xpcp_w166 pcp_w166 vdd pcp w=1.66 l=11.71 fingers=2
xpcp_f4w120 pcp_f4w120 vdd pcp w=1.2 l=17.3 fingers=4

.control
op
let ncn_old_a = v(ncn_old_a)
print ncn_old_a
let ncn_old_b = v(ncn_old_b)
print ncn_old_b
let ncn_drawn_a = v(ncn_drawn_a)
print ncn_drawn_a
let ncn_drawn_b = v(ncn_drawn_b)
print ncn_drawn_b
let ncn_w042_a = v(ncn_w042_a)
print ncn_w042_a
let ncn_w042_b = v(ncn_w042_b)
print ncn_w042_b
let ncn_w060_a = v(ncn_w060_a)
print ncn_w060_a
let ncn_w060_b = v(ncn_w060_b)
print ncn_w060_b
let ncn_w061_a = v(ncn_w061_a)
print ncn_w061_a
let ncn_w061_b = v(ncn_w061_b)
print ncn_w061_b
let ncn_w062_a = v(ncn_w062_a)
print ncn_w062_a
let ncn_w062_b = v(ncn_w062_b)
print ncn_w062_b
let ncn_w063_a = v(ncn_w063_a)
print ncn_w063_a
let ncn_w063_b = v(ncn_w063_b)
print ncn_w063_b
let ncn_f4w062_a = v(ncn_f4w062_a)
print ncn_f4w062_a
let ncn_f4w062_b = v(ncn_f4w062_b)
print ncn_f4w062_b
let pcp_old = v(vdd) - v(pcp_old)
print pcp_old
let pcp_drawn = v(vdd) - v(pcp_drawn)
print pcp_drawn
let pcp_w100 = v(vdd) - v(pcp_w100)
print pcp_w100
let pcp_w154 = v(vdd) - v(pcp_w154)
print pcp_w154
let pcp_w156 = v(vdd) - v(pcp_w156)
print pcp_w156
let pcp_w158 = v(vdd) - v(pcp_w158)
print pcp_w158
let pcp_w160 = v(vdd) - v(pcp_w160)
print pcp_w160
let pcp_w166 = v(vdd) - v(pcp_w166)
print pcp_w166
let pcp_f4w120 = v(vdd) - v(pcp_f4w120)
print pcp_f4w120
quit
.endc

.end
