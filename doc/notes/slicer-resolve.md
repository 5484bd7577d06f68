# slicer: resolve time over 60 ps at ss

After the inverters between the StrongARM and the SR latch (slicer-hysteresis.md) and the trim varactors (slicer-trim-offset.md) went in, the slicer took 66.8 ps from the clock edge to q for 20 mV at ss, over the specification's 60 ps. It then had an lvt input pair and a 24-fin tail.

Cause: the input pair integrates onto xp and xn, which now carry the varactors, at a common mode near 0.37 V where an lvt fin gives only 5.0 µA at ss (gmid_nmos_lvt_ss), and the two inverters add two gate delays.

Fix, from our own sweep of slicer_resolve.sp at ss (transistors):

| Change | 20 mV resolve at ss (ps) |
|---|---|
| lvt pair, 24-fin tail | 66.8 |
| slvt pair (8.9 µA/fin at vgs 0.35, gmid_nmos_slvt_ss), 32-fin tail | 51.7 |
| the same with a 48-fin tail | 48.8 |
| 32-fin tail, first inverter 1 nmos to 3 pmos fins | 48.8 |
| 40-fin tail and the 1:3 inverter | 47.2 |

These rows had slvt varactors of 4 fins a unit. The cell keeps the 40-fin tail and the 1:3 inverter with lvt varactors of 2 fins a unit, which load xp and xn less. Its figures are in slicer.md.
