# div2

div2 divides the 8 GHz CML clock from rx_clkrx by two and gives 4 GHz I, Ib, Q and Qb for the four pi cells and the fixed-phase c2c pair. The same cell makes the TX phases from the bench's 8 GHz clock.

| Port | Level | Use |
|---|---|---|
| ckp, ckn | CML | input clock, 3.5 to 10 GHz |
| rst | CMOS | high holds i low; after it falls i first rises on the 2nd rising edge of ckp |
| half | CMOS | adds 6 fF to each output for half rate |
| en | CMOS | low turns every tail off |
| i, ib, q, qb | CML | half the input rate, q lags i by a quarter period |
| nbias | bias | from rx_bias |

## Design

- Two CML latches in a loop. The master is transparent while ckp is low and tracks the slave's inverted output, the slave is transparent while ckp is high and tracks the master. i comes from the slave and q from the master, so q changes half an input period after i.
- Each latch is a 16-fin LVT tail under the local tail gate, a 16-fin SLVT clock pair and 16-fin SLVT track and hold pairs. SLVT keeps the common nodes above 0.15 V at ss with the pair gates at CML levels. The latch loads are 2.4 kΩ·rfactor (38 kΩ/16), because the clock device leaves the tail short of saturation and the pairs never switch fully.
- Two CML buffers drive the outputs, each a 32-fin LVT tail, a 32-fin SLVT pair and 1.1 kΩ·rfactor (35 kΩ/32) loads. Driven directly, the four pi cells' 24-fin pairs and sign gates held the latches to 0.28-0.29 V at ss (see div2-swing.md).
- I and Q see the same buffer and load, so quadrature stays within 0.12 ps.
- en passes nbias to every tail through a transmission gate and grounds the tail gate when low.
- half switches 6 fF onto each output with a 4-fin NMOS, which doubles the output time constant at 2 GHz out.

## Reset

rst is sampled by a static CMOS flop on a CMOS copy of ckp, made by a small mirror-loaded pair and two inverters. The flop's output steers the master's tail into one side through a 32-fin SLVT device beside the clock pair (twice a clock device), so the master holds 0 whatever the clock does and i stays low. In reset q sits at 0.68 V and qb at 0.36 V at tt, both CML levels.

When rst falls, the first rising edge of ckp clears the flop. The master loads 1 in the low phase that follows, and i rises on the second rising edge. The flop is static, so a parked clock keeps the reset state. The slave carries the same force device with its gate at vss, so both latches are loaded alike.

## Results

`make div2`, tt, transistors, in the chain bench (rx_clkrx, div2, c2c and copies of the four pi cells' inputs), rst falling a quarter of an input cycle after a rising edge of the source:

| Input | i first rises after ckp rising edge | Output frequency |
|---|---|---|
| 4 GHz | 2 | 2.000 GHz |
| 8 GHz | 2 | 4.000 GHz |

`block-rxclk` at each corner, transistors. Swing is the smaller of |i - ib| and |q - qb| when settled. Quadrature error is the delay from i to q less a quarter period. The 3.5 GHz runs have half high.

| Figure | tt 8 GHz | tt 3.5 GHz | tt 10 GHz | ss 8 GHz | ss 3.5 GHz | ss 10 GHz | ff 8 GHz | ff 3.5 GHz | ff 10 GHz |
|---|---|---|---|---|---|---|---|---|---|
| output frequency (GHz) | 4.000 | 1.750 | 5.000 | 4.000 | 1.750 | 5.000 | 4.000 | 1.750 | 5.000 |
| start edge | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| swing (V) | 0.367 | 0.368 | 0.365 | 0.326 | 0.334 | 0.322 | 0.393 | 0.394 | 0.392 |
| duty error (ps) | -0.01 | 0.00 | -0.01 | -0.02 | 0.00 | -0.02 | 0.00 | 0.00 | -0.01 |
| quadrature error (ps) | -0.07 | -0.03 | -0.08 | -0.10 | -0.04 | -0.11 | -0.08 | -0.05 | -0.08 |
| supply current (mA) | 1.02 | 1.02 | 1.03 | 0.80 | 0.80 | 0.80 | 1.36 | 1.35 | 1.36 |

rst held high kept i below ib for the whole nanosecond before release in every run.

rx_clkrx and div2 together take 1.19 mA at tt, 8 GHz, which is 0.052 pJ/bit at 16 Gb/s (block-rxclk at tt, transistors), against 0.15 pJ/bit in the budget.

We did not run the wake time from tail enable to full swing at ss, a mismatch run, or a release of rst close to a ckp edge.
