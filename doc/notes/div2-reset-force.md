# div2: reset pulled qb out of the CML range

The first reset was a 12-fin NMOS from qb to vss under the synchronised rst. In reset, with ckp low, it fought the master's track pair and left q at 0.35 V and qb at 0.17 V at tt. Both were far below the CML levels of the pi and c2c inputs it drives, and the c2c amplifiers had no current left.

Cause: a switch to ground sinks whatever the load allows, not a defined current.

Fix: the force device now sits on the master's tail node, beside the clock pair, with twice a clock device's fins. In reset it takes two thirds of the tail or more into qb, so qb sits one swing below vdd and q near vdd. The slave carries the same device with its gate at vss, so all four outputs are loaded alike.
