* OUT rises at 5 V/us and falls at 4 V/us into 20 pF through the study's CL
* ammeter. Inside xdut each ammeter carries a known current: cc 50 uA during
* the rise and -70 uA during the fall, the others constant, and O1 sits at 3 V.
vinp inp 0 pulse(2 3 0.2u 1n 1n 1.4u 10u)
vout out 0 pwl(0 2 0.25u 2 0.45u 3 1.65u 3 1.9u 2)
vmid mid 0 2.5
vcl out studycl 0
cload studycl 0 20p
xdut stand_in
.subckt stand_in
vcc ncc 0 0
icc 0 ncc pwl(0 50u 1u 50u 1.1u -70u)
vca nca 0 0
ica 0 nca 12u
vcb ncb 0 0
icb 0 ncb 13u
vpa npa 0 0
ipa 0 npa 14u
vpb npb 0 0
ipb 0 npb 15u
vos nos 0 0
ios 0 nos 280u
vdr ndr 0 0
idr 0 ndr 90u
vo1 o1 0 3
.ends
