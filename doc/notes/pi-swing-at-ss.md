# pi: swing below 0.30 V at ss

With sine sources at ss the smallest differential swing over the 64 codes was 0.285 V, at the codes near the middle of each quadrant, and the end codes reached 0.309 V (the block bench of that time, transistors). Behind div2 with its slew bank, the first cut gave 0.301 V at its lowest over the first quadrant (pi-interpolation-bunching.md).

## Cause

The stack has no headroom to spare at ss. The input common mode from div2 is about vdd - 0.16 V, or 0.505 V. The slvt pair needs about 0.37 V of gate-source voltage, so the tails get about 0.14 V, below their knee. The pair that carries the current has its gate near vdd while its drain swings down, so it goes into triode at the peaks. More load resistance or more tail current lowers that drain further and the swing falls: 4-fin unit tails gave 0.236 V, and 1.5 kΩ gave 0.252 V over the first quadrant with sine inputs.

Behind div2 the smallest swing is at the Q-heavy end of a quadrant (0.301 V at code 15 against 0.339 V at code 16, 1.3 kΩ), not at its middle.

## Fix

A smaller load. Over the first quadrant at ss behind div2 (scratch runs, transistors):

| Load | Smallest swing | Largest swing |
|---|---|---|
| 1.3 kΩ·rfactor | 0.301 V | 0.339 V |
| 1.2 kΩ·rfactor (the cell) | 0.306 V | 0.340 V |
| 1.1 kΩ·rfactor | 0.307 V | 0.342 V |

The cell keeps 1.2 kΩ, the lower load's gain being small. The figure over all 64 codes with the real loads is `pi_swing_v` of the `interp` bench (interp.md).

## Output pole

The plan asks for an output pole near 20-25 ps to round the interpolator's output. We measured it as the -3 dB point of the differential output impedance at code 8 with balanced inputs (scratch AC run, transistors): 12.5 ps at tt and 15.4 ps at ss with 1.2 kΩ and the 3 fF filter. A 6 fF filter gave 17.5 ps at tt and 23.0 ps at ss, but the smallest swing over the first quadrant fell to 0.282 V, and the error over the quadrant improved only from +13.6° to +10.7°. We kept the 3 fF filter, so the pole target is not met.

The output swing now comes from a buffer behind the mixer, which keeps 1.2 kΩ (pi-linearity.md).
