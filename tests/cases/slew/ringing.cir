* OUT rises at 5 V/us, rings down through 80 % and back before the falling
* edge, and falls at 4 V/us
vinp inp 0 pulse(2 3 0.2u 1n 1n 1.4u 10u)
vout out 0 pwl(0 2 0.25u 2 0.45u 3 0.6u 2.7 0.8u 3 1.65u 3 1.9u 2)
