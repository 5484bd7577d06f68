# pi: codes bunched at the quadrant ends

The first cut had no load beyond its resistors and the c2c input. At tt its phases crowded at the quadrant ends and jumped by about 20° across the middle of each quadrant (codes 8 to 9, 24 to 25 and so on). INL was 13.1° against the ideal slope (block-pi at tt, transistors, first cut with 2-fin unit tails, 16-fin pairs, 1.5 kΩ loads, a stand-in c2c pair and a diode bias). Over the first quadrant at ss the error ran from -12.4° to +8.8°.

## Cause

The 0.32 V input drives each pair well past its linear range, so each pair gives a trapezoid with edges of about 40 ps. That is shorter than the 62.5 ps between I and Q. A weighted sum of two such edges stays close to the stronger one until the weights are nearly equal, which is why the phase jumps in the middle of a quadrant.

## Fix

We slow the output edges with a 3 fF differential capacitor between outp and outn, which rolls the output off near 6 GHz with the 1.3 kΩ loads. Over the first quadrant at ss the error went from ±10.6° to ±5.7°. The full sweep gives 6.2° (block-pi at ss, transistors). A 5 fF capacitor gave ±5.0° but cost another 8 mV of mid-code swing, and swing is the tighter limit (see pi-swing-at-ss).

Larger input pairs made it worse. With 32 fins instead of 24 the first-quadrant error grew to ±8.1°, because a higher gm saturates the pair earlier.
