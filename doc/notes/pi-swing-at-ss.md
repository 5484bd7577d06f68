# pi: swing below 0.30 V at ss

At ss the smallest differential swing over the 64 codes is 0.285 V, at the codes near the middle of each quadrant. The end codes reach 0.309 V (block-pi at ss, transistors). At tt every code is above 0.30 V. This is not fixed.

## Cause

The stack has no headroom to spare at ss. The input common mode from div2 is vdd - 0.16 V, or 0.505 V. The slvt pair needs about 0.37 V of gate-source voltage, so the tails get about 0.14 V. That is below their knee, and the 3-fin tails give about 23 µA each instead of 25. Raising the load resistance does not help. The lower output level then pushes the pairs into triode, and the swing falls (0.285 V at 1.3 kΩ, 0.252 V at 1.5 kΩ over the first quadrant). The edge filter takes another 5-8% of the mid-code swing (see pi-interpolation-bunching).

## What we tried

| Change (first quadrant, ss) | Mid-code swing | INL estimate |
|---|---|---|
| 3-fin tails, 24-fin pairs, 1.3 kΩ, 3 fF (the cell) | 0.285 V | ±5.7° |
| the same with 5 fF | 0.278 V | ±5.0° |
| the same with 1.5 kΩ | 0.252 V | ±4.7° |
| 32-fin pairs | 0.278 V | ±8.1° |

## Next steps

- Raise the unit tail to 4 fins with a 1.0 kΩ load. This costs about 0.1 mW a cell.
- Hold the output pole over corners. R and C both grow at ss, so the filter takes the most swing where swing is shortest.
- Ask for a lower common mode at div2's outputs, which is where the headroom goes.
