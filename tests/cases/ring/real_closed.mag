# Cut from Magic's flattened layout of a test cell, one 5 V pfet of four fingers in its n-tap ring, keeping the device and tap layers.
magic
tech sky130A
magscale 1 2
timestamp 1797999206
<< mvpmos >>
rect 163 202 563 2202
rect 621 202 1021 2202
rect 1079 202 1479 2202
rect 1537 202 1937 2202
<< mvpdiff >>
rect 105 2190 163 2202
rect 105 214 117 2190
rect 151 214 163 2190
rect 105 202 163 214
rect 563 2190 621 2202
rect 563 214 575 2190
rect 609 214 621 2190
rect 563 202 621 214
rect 1021 2190 1079 2202
rect 1021 214 1033 2190
rect 1067 214 1079 2190
rect 1021 202 1079 214
rect 1479 2190 1537 2202
rect 1479 214 1491 2190
rect 1525 214 1537 2190
rect 1479 202 1537 214
rect 1937 2190 1995 2202
rect 1937 214 1949 2190
rect 1983 214 1995 2190
rect 1937 202 1995 214
<< mvpdiffc >>
rect 117 214 151 2190
rect 575 214 609 2190
rect 1033 214 1067 2190
rect 1491 214 1525 2190
rect 1949 214 1983 2190
<< mvnsubdiff >>
rect -29 2421 2129 2433
rect -29 2387 79 2421
rect 2021 2387 2129 2421
rect -29 2375 2129 2387
rect -29 2325 29 2375
rect -29 79 -17 2325
rect 17 79 29 2325
rect 2071 2325 2129 2375
rect -29 29 29 79
rect 2071 79 2083 2325
rect 2117 79 2129 2325
rect 2071 29 2129 79
rect -29 17 2129 29
rect -29 -17 79 17
rect 2021 -17 2129 17
rect -29 -29 2129 -17
<< mvnsubdiffcont >>
rect 79 2387 2021 2421
rect -17 79 17 2325
rect 2083 79 2117 2325
rect 79 -17 2021 17
<< end >>
