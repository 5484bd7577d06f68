# div2

div2 divides the 8 GHz CML clock from rx_clkrx by two and gives 4 GHz I, Ib, Q and Qb for the four pi cells and the fixed-phase c2c pair. The same cell makes the TX phases from the bench's 8 GHz clock.

| Port | Level | Use |
|---|---|---|
| ckp, ckn | CML | input clock, 3.5 to 10 GHz |
| rst | CMOS | high holds i low; i first rises on the 2nd rising edge of ckp after the one that took the release |
| half | CMOS | doubles the slew bank for half rate |
| en | CMOS | low turns every tail off |
| i, ib, q, qb | CML | half the input rate, q lags i by a quarter period |
| nbias | bias | from rx_bias |

## Design

- Two CML latches in a loop. The master is transparent while ckp is low and tracks the slave's inverted output, the slave is transparent while ckp is high and tracks the master. i comes from the slave and q from the master, so q changes half an input period after i.
- Each latch is a 16-fin LVT tail under the local tail gate, a 16-fin SLVT clock pair and 16-fin SLVT track and hold pairs. SLVT keeps the common nodes above 0.15 V at ss with the pair gates at CML levels. The latch loads are 2.4 kΩ·rfactor (38 kΩ/16), because the clock device leaves the tail short of saturation and the pairs never switch fully.
- Two CML buffers drive the outputs, each a 32-fin LVT tail, a 32-fin SLVT pair and 1.1 kΩ·rfactor (35 kΩ/32) loads. Driven directly, the four pi cells' 24-fin pairs and sign gates held the latches to 0.28-0.29 V at ss (see div2-swing.md).
- I and Q see the same buffer and load, so quadrature stays within 0.12 ps.
- A slew bank of 12 fF·cfactor on each output slows the edges into the pi cells (see pi-interpolation-bunching). With the pi and c2c inputs (about 8 fF) the outputs have about 22 ps of RC at tt (1.1 kΩ and about 20 fF). Square edges made the interpolator's codes bunch at the quadrant ends.
- half switches the same bank in again through a 16-fin NMOS (about 400 Ω), so the edges keep their share of the period at 2 GHz out.
- en passes nbias to every tail through a transmission gate and grounds the tail gate when low.

## Reset

rst passes two static CMOS flops in series, both on a CMOS copy of ckp made by an 8-fin mirror-loaded pair and two inverters. The second flop's output (hold) steers the master's tail into one side through a 32-fin SLVT device beside the clock pair (twice a clock device), so the master holds 0 whatever the clock does and i stays low.

When rst falls, the first flop takes it on a rising edge of ckp, the second flop lowers hold on the next one, the master loads 1 in the low phase that follows, and i rises on the rising edge after that. hold moves about 32 ps after the ckp rise at ss and 24 ps at tt, while ckp is still high and the master is opaque (see div2-release-race.md). A release inside the first flop's aperture costs one input cycle (see div2-start-edge.md). The flops are static, so a parked clock keeps the reset state. The slave carries the same force device with its gate at vss, so both latches are loaded alike.

## Results

The `div2` bench (`benches/div2/div2`) drives rx_clkrx from the bench's 8 GHz clock (0.5 V a side around vdd/2, 50 Ω, 15 ps edges, 150 fF pads). div2's outputs drive the four pi cells at codes 8 and 24 and the two fixed-phase c2c. The pi cells drive their c2c, and those drive the eight slicers' clock inputs. The fixed clocks drive the first stages of rx_deser. rst is released 8 times in one run, the first at 0.5 ns and each later one 7 1/8 input cycles after the last, so the releases walk over one input cycle in eighths. Each is held low for 4 cycles. The bench finds, for each release, the ckp rise on which the first flop took it, the fall of hold, and the first two rises of i before hold rises again. It counts a miss where one of them is missing, where i does not divide by two after its start, or where i rises while the force is on.

| Figure | tt | ss | ff |
|---|---|---|---|
| releases | 8 | 8 | 8 |
| start edge, least and most | 2, 2 | 2, 2 | 2, 2 |
| misses | 0 | 0 | 0 |
| ckp rises from the release instant to the start | 3, 3 | 3, 3 | 3, 3 |
| hold falls after the ckp rise, ps | 23.7 | 31.9 | 18.7 |
| time left before ckp falls, ps | 39.2 | 30.9 | 44.2 |
| CPU-s | 266 | 298 | 247 |

`signoff sim signoff/acaphi.toml div2 --corner CORNER`, transistors, with the cells as they are now. An earlier version of the bench, with 10 1/8 cycles between releases, 6 low and the first at 1 ns, gave the same figures at 411, 454 and 407 CPU-s.

The start edge counts ckp rises after the one that took the release (see div2-start-edge.md). No release of these runs fell inside the first flop's aperture, so each started on the 3rd ckp rise after the release instant.

The figures of the first cut (one flop, no slew bank) for swing, duty, quadrature and current at 3.5, 8 and 10 GHz came from a block bench that has been removed. They were not rerun with the synchroniser and the slew bank: swing 0.326 V, duty error -0.02 ps and quadrature error -0.10 ps at ss and 8 GHz, and 1.02 mA at tt.

We did not run the wake time from tail enable to full swing at ss, a mismatch run, the 3.5 GHz half-rate or 10 GHz inputs in the div2 bench, or the half-rate bank.
