# slicer: trim step short at ss

The first slicer's trim gave 2.64 mV a code at ss, so 15 codes above the centre reached 39.6 mV against the ±40 mV that the specification asks for (design review L4). That figure came from the removed block-rxdata runner, whose trim deck held the slicer inputs at vdd/2 (333 mV at ss).

## Cause

Two things made the step small.

- The bench's common mode. In calibration the slicers sit on rx_amp's outputs with its input on vref, at 371 mV at ss (benches/tables/amp, transistors). The trim varactors discharge with xp and xn, and a higher input common mode discharges them harder, so the step grows with it. The same cell gave 2.95 mV a code on average at 371 mV (benches/tables/slicer at ss, transistors).
- Uneven bit weights. Bit 0's 2-fin varactors were driven by 1-fin inverters, every other bit's by inverters of a quarter of its varactor fins. During the decision the varactor channel is pulled along with xp or xn, and a weaker inverter lets it follow further, so bits 1 to 4 gave less than their binary share (bit 4 was 14.5 times bit 0, not 16). The smallest step, from code 23 to 24, was 2.45 mV at ss, and the largest 3.58 mV.

## Fix

Every trim inverter now has half the fins of its bit's varactor (1, 2, 4, 8 and 16 fins for bits 0 to 4), so each channel is held as hard as bit 0's. This adds 60 fins of static inverters a slicer, which the logic's trim lines drive once a calibration. Nothing on xp, xn or the clock changed.

| Figure, at the calibration common mode | before, ss | after, tt | after, ss | after, ff |
|---|---|---|---|---|
| shift at code 0 (mV) | +47.4 | +52.6 | +49.6 | +62.1 |
| shift at code 31 (mV) | -44.1 | -48.9 | -46.1 | -57.4 |
| mean step (mV) | 2.95 | 3.27 | 3.09 | 3.85 |
| smallest and largest step (mV) | 2.45, 3.58 | 3.02, 3.52 | 2.83, 3.33 | 3.53, 4.25 |
| shift at code 16 (mV) | +0.1 | +0.1 | +0.1 | +0.1 |

At the old bench's 333 mV (vdd/2) at ss, the old cell gave +42.6 to -39.6 mV with a mean step of 2.65 mV, which is the review's finding, and the new cell gives +44.1 to -41.1 mV with a mean step of 2.75 mV (smallest 2.50, largest 3.00).

Shift is the input difference at which q turns high, from `benches/tables/slicer` (bisection to 0.25 mV, second decision of each run at 4 GHz, transistors). At the calibration common mode the trim now covers ±40 mV at every corner with every step above 2.67 mV. The "before" column is the previous cell run by the same maker through a scratch configuration, and the vdd/2 figures come from a scratch copy of the maker with its common mode set to vdd/2.

The 20 mV resolve time at ss is 39.1 ps at the calibration common mode with the new inverters and 39.0 ps with the old ones (same maker), so the change costs no speed. The trim inverters hang on the static trim lines and do not load the decision.
