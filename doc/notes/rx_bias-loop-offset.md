# rx_bias: replica drop short at ss

The first rx_bias left the test pair's I·R at 0.295 V at ss, against a target of 0.306 V.

Cause: the amplifier's 2-fin PMOS mirror sat 40 mV below nbias, and the five-transistor amplifier needs an input offset to hold its output away from the mirror voltage. The error grew at ss, where the amplifier's gain is lowest.

Fix: 4 fins a mirror device (now 8, with the amplifier at 20 µA) at 1.25 µA a fin put the mirror node within a few mV of nbias. The test pair's I·R is 0.306 V at ss, 0.322 V at tt and 0.341 V at ff.
