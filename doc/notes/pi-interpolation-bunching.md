# pi: codes bunched at the quadrant ends

The first cut had no load beyond its resistors and the c2c input. At tt its phases crowded at the quadrant ends and jumped by about 20° across the middle of each quadrant (codes 8 to 9, 24 to 25 and so on). INL was 13.1° against the ideal slope (block-pi at tt, transistors, first cut with 2-fin unit tails, 16-fin pairs, 1.5 kΩ loads, a stand-in c2c pair and a diode bias). Over the first quadrant at ss the error ran from -12.4° to +8.8°.

## Cause

The 0.32 V input drives each pair well past its linear range, so each pair gives a trapezoid with edges of about 40 ps. That is shorter than the 62.5 ps between I and Q. A weighted sum of two such edges stays close to the stronger one until the weights are nearly equal, which is why the phase jumps in the middle of a quadrant.

## Fix

We slow the output edges with a 3 fF differential capacitor between outp and outn, which rolls the output off near 6 GHz with the 1.3 kΩ loads. Over the first quadrant at ss the error went from ±10.6° to ±5.7°. The full sweep gives 6.2° (block-pi at ss, transistors). A 5 fF capacitor gave ±5.0° but cost another 8 mV of mid-code swing, and swing is the tighter limit (see pi-swing-at-ss).

Larger input pairs made it worse. With 32 fins instead of 24 the first-quadrant error grew to ±8.1°, because a higher gm saturates the pair earlier.

## Behind div2

The figures above came from sine sources. Behind rx_clkrx and div2 the inputs are nearly square (34 ps 10-90% at 0.36 V, review L2), and the codes bunched again. In the RX clock path at ss, stepped over codes 0 to 16 with the bench clock (scratch run, transistors, pi cells loaded by their c2c and 3 fF a clock in place of the slicers), code 6 to 7 was a 13.9 ps step against 3.9 ps, and code 8 came 21° ahead of code 0 plus eight ideal steps.

Cause: the same as above. div2's buffers drive about 8 fF through 1.1 kΩ, so their edges are far shorter than the 62.5 ps between I and Q.

Fix: a slew bank of 12 fF·cfactor on each div2 output (div2.md). The same run then gave steps of 2.2 to 8.2 ps, and the first quadrant lay within -4.1° and +13.6° of the line through its end codes, about ±9° about its mean. The remaining error is a bow that leans towards Q, with the largest steps at codes 5 to 7 rather than at the quadrant's middle.

| Change (same run, first quadrant, ss) | Largest step | Phase error | Smallest swing |
|---|---|---|---|
| no bank, 3 fF filter, 1.3 kΩ | 13.9 ps | +21° at code 8 | 0.343 V |
| 12 fF bank, 3 fF filter, 1.3 kΩ | 8.2 ps | -4.1° to +13.6° | 0.301 V |
| 12 fF bank, 6 fF filter, 1.3 kΩ | 6.9 ps | -2.4° to +10.7° | 0.282 V |
| 12 fF bank, 8 fF filter, 4-fin unit tails | 6.1 ps | -1.5° to +10.4° | 0.236 V |
| 12 fF bank, 3 fF filter, 36-fin pairs | 9.1 ps | -5.7° to +13.6° | 0.289 V |
| 16 fF bank, 1 fF filter, 1.3 kΩ | 7.8 ps | -3.4° to +13.4° | 0.292 V |
| 12 fF bank, 3 fF filter, 1.2 kΩ (the cell) | 8.5 ps | -4.5° to +13.4° | 0.306 V |
| 12 fF bank, 3 fF filter, 1.1 kΩ | 8.7 ps | -4.9° to +13.4° | 0.307 V |

The phase error is against the line through codes 0 and 16, except in the first row. Every row comes from a scratch copy of the netlist with one change, run the same way. A larger filter or bank straightens the codes a little but costs swing, and swing at ss is the tighter limit (pi-swing-at-ss.md). The whole 64 codes behind the TX, channel and real slicer loads are in interp.md.

The cell now rounds the inputs at the pair gates and restores the swing with a buffer (pi-linearity.md).
