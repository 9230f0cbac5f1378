magic
tech nokit
magscale 1 2
timestamp 1797998932
<< nwell >>
rect -200 -200 1400 1300
<< mvpmos >>
rect 400 200 600 800
<< mvpdiff >>
rect 200 200 400 800
rect 600 200 800 800
<< mvnsubdiff >>
rect -100 -100 1100 0
rect -100 1000 1100 1100
rect -100 0 0 1000
rect 1000 0 1100 1000
<< labels >>
flabel locali 0 0 0 0 0 FreeSans 0 0 0 0 VDD
<< end >>
