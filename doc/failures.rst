Design failures
===============

Each entry gives what failed, its cause and the fix.

FRSNIM bias loop settled on a false operating point
---------------------------------------------------

The first sweep biased M1 through a linear loop of gain 20 000 V/A that held the drain at 6 mA.
At several sizes the operating point landed at a gate voltage of hundreds of volts below ground
and a drain current far from 6 mA, so NFmin and Zopt of those points were meaningless.
The cause was the unbounded loop, which gave Newton's method a second solution.
The loop output is now bounded by a tanh between 0.15 and 1.25 V, and a point whose current
is more than 3% from 6 mA is left out of the pick.

First-cut drain tank gave 9.7 dB of gain
----------------------------------------

With Ld of 3 nH and tap capacitors of 2 pF and 2.4 pF the core gave 9.7 dB of S21 at 2.4 GHz
(scratch package run at typical, ideal 187.5 uA bias), against a budget of 13 dB.
The drain resistance was too low, because the large tap capacitors needed a small Ld to resonate.
Ld of 6 nH with tap capacitors of 0.73 pF and 0.94 pF raised S21 to 13.6 dB with S11 of -15.5 dB at
2.4 GHz, and Lg and Ls were trimmed to 5.5 nH and 0.5 nH with the package in place.
