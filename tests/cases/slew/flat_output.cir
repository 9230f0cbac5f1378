* OUT held at the step's low level
vinp inp 0 pulse(2 3 0.2u 1n 1n 1.4u 10u)
vout out 0 2
