* OUT rises to 70 % of the step only, then falls at 5 V/us from there
vinp inp 0 pulse(2 3 0.2u 1n 1n 1.4u 10u)
vout out 0 pwl(0 2 0.25u 2 0.39u 2.7 1.65u 2.7 1.79u 2)
