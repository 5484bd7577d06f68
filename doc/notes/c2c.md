# c2c

c2c turns a CML clock into complementary CMOS clocks. Two of them make the fixed phases f0 to f270 from div2, one follows each pi cell for the slicer clocks, and on the TX two make ck0 to ck270.

| Port | Level | Use |
|---|---|---|
| inp, inn | CML | input clock |
| en | CMOS | low turns the amplifiers off, out rests low and outb high; no current whatever the inputs do |
| out, outb | CMOS | out rises with inp |
| nbias | bias | tail bias from rx_bias |

## Design

- Two mirror-loaded amplifiers, mirror images of each other, so each output edge has one rising and one falling amplifier behind it. Each has 4-fin SLVT inputs (SLVT for headroom: the inputs sit at 0.479 V common mode behind pi and 0.506 V behind div2 at ss) and a 6-fin LVT tail under nbias, so its current follows the other CML tails over corners. With today's rx_bias the tail averages 34-38 µA at ss (24 µA at the ends of the swing), against 51 µA of unit current, and leaves saturation at the ends of the swing (c2c-tail-headroom.md).
- A 3-fin inverter after each amplifier, with 1-fin cross-coupled inverters between the two. They make middle and middleb cross together, which averages the amplifiers' rise and fall delays.
- Output buffers of 8 NMOS and 6 PMOS fins drive two slicer clock inputs of 20 fins each. The ratio was set by the duty error measured in the chain bench (see c2c-duty.md).
- en passes nbias to both tails through a transmission gate and grounds the tail gate when low. It also parks the sense nodes, with dummies so both sense nodes carry the same load.
- Each mirror's gates join its diode through a 4-fin SLVT switch on en. Disabled, the switch opens and a 1-fin PMOS holds the gates at vdd, so with the inputs at vdd (the gated stages ahead pull them there) no path runs from vdd to a parked sense node. The cell draws 0.15 µA in idle at ss, against 30 µA before (c2c-idle-current.md, idle.md).

## Results

First cut, with the tails switched by en: `block-rxclk` (a block bench since removed) at each corner, transistors, on div2's outputs, each c2c output loaded by two slicer clock inputs of 20 fins. Duty error is the high time less half the period, at vdd/2. Quadrature error is the delay from f0 to f90 less a quarter period. The 3.5 GHz input runs have half high.

| Figure | tt 8 GHz | tt 3.5 GHz | tt 10 GHz | ss 8 GHz | ss 3.5 GHz | ss 10 GHz | ff 8 GHz | ff 3.5 GHz | ff 10 GHz |
|---|---|---|---|---|---|---|---|---|---|
| f0 duty error (ps) | 0.38 | 0.43 | 0.38 | 0.61 | 0.69 | 0.61 | 0.36 | 0.44 | 0.36 |
| f180 duty error (ps) | 0.39 | 0.44 | 0.39 | 0.65 | 0.71 | 0.66 | 0.36 | 0.44 | 0.36 |
| f90 duty error (ps) | 0.42 | 0.45 | 0.42 | 0.69 | 0.73 | 0.70 | 0.38 | 0.45 | 0.39 |
| f0 to f90 error (ps) | 0.00 | 0.03 | -0.01 | -0.02 | 0.05 | -0.04 | -0.02 | 0.00 | -0.02 |
| supply current a cell (µA) | 113 | 96 | 121 | 87 | 72 | 94 | 150 | 129 | 160 |

Every duty error is within the specification's 1 ps, with 0.27 ps of margin at ss. c2c takes 0.0049 pJ/bit a cell at tt and 16 Gb/s (block-rxclk at tt, transistors). The RX has six, so 0.030 pJ/bit of the 0.20 pJ/bit shared with the interpolators and slicer clock buffers.

With the tails from nbias the duty error is in c2c-duty.md (scratch deck, every corner) and in the interp bench behind div2 and behind the pi cells (interp.md, ss). The duty of the TX's c2c, with three tx_mux4 clock inputs as its load, was not measured.
