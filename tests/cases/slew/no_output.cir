* no node out
vinp inp 0 pulse(2 3 0.2u 1n 1n 1.4u 10u)
vfollow follow 0 pulse(2 3 0.25u 100n 100n 1.35u 10u)
