# Receive clock path

The forwarded 8 GHz clock pair reaches rx_clkrx from the pads. rx_clkrx squares it into CML, div2 makes 4 GHz I, Ib, Q and Qb, and two c2c cells give the fixed phases f0 to f270. rx_bias biases the CML tails. This note covers rx_clkrx and the bench for the whole path. rx_bias, div2 and c2c have their own notes.

## rx_clkrx

| Port | Level | Use |
|---|---|---|
| inp, inn | pad | forwarded clock, about 0.5 V a side around vdd/2 |
| en | CMOS | low turns the tail off |
| outp, outn | CML | outp follows inp |
| nbias | bias | from rx_bias |

- One CML pair. The input common mode is vdd/2, so the pair is SLVT with 32 fins a side (2.7 µA a fin at the crossing, vgs about 0.24 V), which keeps the common node near 0.1 V at the crossings.
- The tail is 16 LVT fins under nbias. It leaves saturation at each crossing, but both edges see the same dip, so the duty cycle is kept.
- The loads are 2.1 kΩ·rfactor (34 kΩ/16) for the current lost at the crossings.
- en passes nbias to the tail through a transmission gate and grounds the tail gate when low.
- The pads are DC coupled. AC coupling would leave the first edges after a parked clock without crossings, and div2 would miss them.

## Bench

`make block-rxclk` (CORNER=tt by default, ss and ff selectable) runs benches/blocks/rxclk/chain.sp three times: at 8 GHz, at 3.5 GHz with half high, and at 10 GHz. It first runs bias.sp for rx_bias.

- The clock is a differential source of 0.5 V a side around vdd/2, 15 ps edges, through 50 Ω, with 150 fF of pad on each side.
- div2's outputs carry copies of the inputs of four pi cells as cells/pi.sp draws them: a 2-fin SLVT sign gate on and one off, into a 24-fin SLVT pair gate. Each c2c output drives two slicer clock inputs of 20 fins.
- Each block has its own supply source, so its current is measured alone.
- The tails are enabled at 20 ps and rst falls a quarter of an input cycle after the 24th rising edge of the source. Figures are taken over 16 output cycles, starting 4 output cycles after the release.
- The operating point is found with the tails off, because with them on it does not converge (see div2-operating-point.md).

## Results

block-rxclk at each corner, transistors, rx_clkrx output. The 3.5 GHz runs have half high.

| Figure | tt 8 GHz | tt 3.5 GHz | tt 10 GHz | ss 8 GHz | ss 3.5 GHz | ss 10 GHz | ff 8 GHz | ff 3.5 GHz | ff 10 GHz |
|---|---|---|---|---|---|---|---|---|---|
| duty error (ps) | -0.07 | -0.07 | -0.07 | -0.06 | -0.07 | -0.06 | -0.08 | -0.08 | -0.08 |
| swing (V) | 0.359 | 0.360 | 0.358 | 0.341 | 0.343 | 0.339 | 0.379 | 0.380 | 0.378 |
| supply current (µA) | 164 | 166 | 162 | 128 | 131 | 127 | 217 | 220 | 216 |

rx_clkrx and div2 together take 1.19 mA at tt, 8 GHz, which is 0.052 pJ/bit at 16 Gb/s against 0.15 pJ/bit in the budget. The whole path at tt and 16 Gb/s, with rx_bias (90 µA) and two c2c (113 µA each), takes 1.50 mA.

The source is ideal apart from its 50 Ω and 15 ps edges. We did not run the path behind the channel model and tx_driver, the wake time from tail enable to full swing at ss, or a mismatch run.
