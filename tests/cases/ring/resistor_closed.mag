magic
tech sky130A
magscale 1 2
timestamp 1797998932
<< ppolyres >>
rect 300 300 870 900
<< xpolycontact >>
rect 300 -132 870 300
rect 300 900 870 1332
<< psubdiff >>
rect -100 -500 1300 -400
rect -100 1600 1300 1700
rect -100 -400 0 1600
rect 1200 -400 1300 1600
<< labels >>
flabel locali 0 -450 0 -450 0 FreeSans 0 0 0 0 VSS
<< end >>
