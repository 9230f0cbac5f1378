* INP never steps
vinp inp 0 2
vout out 0 pulse(2 3 0.25u 100n 100n 1.35u 10u)
