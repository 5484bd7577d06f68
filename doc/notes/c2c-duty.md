# c2c: duty error of 3 ps

The first c2c had 4-fin NMOS and 5-fin PMOS in its output buffers and gave a duty error of 3.1 ps on all four outputs at tt, each high too long.

Cause: ASAP7's PMOS is about as strong as its NMOS, so the rising edges into the 40-fin slicer load were faster than the falling ones. The keepers at the middle stage only even out the amplifiers, not the buffers.

Fix: 8 NMOS and 6 PMOS fins in each buffer, set from the chain bench. The error is at most 0.45 ps at tt and 0.73 ps at ss (block-rxclk, transistors).

## Tail from nbias

c2c's tails moved from a switch under en to 6 LVT fins under nbias, so its current follows the other CML tails over corners. The duty error moved with it: the output high time came out 1.04 ps long at tt and 0.24 ps long at ss with 8 NMOS and 6 PMOS fins in the buffers.

We ran a scratch deck at each corner: the bench clock into rx_clkrx and div2 (6 fF on each output besides its slew bank), one c2c on i and ib, and two real slicer clock inputs on its outputs. Figures are the high time less half the period for out and outb, transistors.

| Buffers (NMOS, PMOS fins), tail | tt | ss | ff |
|---|---|---|---|
| 8, 6, tail 6 | +1.04, +1.12 | +0.24, +0.54 | not run |
| 8, 5, tail 6 | -0.19, -0.10 | -1.45, -1.14 | +0.20, +0.21 |
| 9, 6, tail 6 (the cell) | +0.56, +0.64 | -0.35, -0.04 | +0.78, +0.79 |
| 10, 7, tail 6 | +1.10, +1.18 | +0.42, +0.73 | +1.18, +1.20 |
| 11, 7, tail 6 | +0.77, +0.85 | -0.04, +0.27 | +0.88, +0.90 |
| 9, 6, tail 8 | -0.63, -0.55 | -2.27, -1.98 | -0.04, -0.01 |
| 9, 6, tail 10 | -1.66, -1.57 | -3.90, -3.59 | -0.73, -0.71 |

The tail moves the error more than the buffers do, and the spread over corners grows with it. The cell has 9 and 6 fins and a 6-fin tail, within 0.79 ps at every corner in this deck. The duty behind div2 and behind pi with the real loads is printed by the interp bench (interp.md).
