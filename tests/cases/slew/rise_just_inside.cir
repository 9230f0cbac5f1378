* rise 5.05 V/us, fall 6 V/us
vinp inp 0 pulse(2 3 0.2u 1n 1n 1.4u 10u)
vout out 0 pwl(0 2 2.5e-07 2 4.48019802e-07 3 1.65e-06 3 1.81666667e-06 2)
