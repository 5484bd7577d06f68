# c2c: tail out of saturation at ss

At ss c2c's tails ran 60-106 mV below vdssat, the least over the cycle. We measured vds - vdssat of each tail (v(common) less the device's vdssat, BSIM-CMG's own figure through @device[vdssat]) in a scratch deck: the bench clock into rx_clkrx and div2, the four pi cells a quadrant apart at fixed codes, the six c2c cells, the slicers and rx_deser's clock inputs as loads, 2.5 ns, transistors. Behind div2 the least was -70 mV, behind pi -104 mV, with rx_bias's nbias at 0.395 V (tails 34-38 µA against 51 µA of unit current). At the unit current, which the new replica of rx_bias aims at (nbias about 0.414 V for a fin in saturation at ss), the figure is lower still.

Cause: the tail is in saturation at the crossing (+4 to +19 mV at 0.395 V) and leaves it at the ends of the swing. A mirror-loaded pair cannot pass more current on its output side than the mirror gives it: when dn is high, sense falls onto the common node, the output device goes into triode, and half the tail current must still pass the diode-side device whose gate is at the low input level. The common node follows the low input (0.30 V behind pi) less a vgs, about 0.06 V. More input fins lower that vgs by only about 30 mV a doubling at 105 C.

## Attempts

Static sweeps of one cell over its input swing (±0.17 V about 0.479 V, as behind pi, and ±0.14 V about 0.506 V, as behind div2), least vds - vdssat of the tail, transistors at ss. The transient figures of the same cells follow the static ones within a few mV at the ends of the swing.

| Attempt | nbias 0.414 V | nbias 0.43 V |
|---|---|---|
| Cell (two 6-fin tails, 4-fin inputs, 4-fin LVT mirrors) | -113 mV | -127 mV |
| 1. 8-fin inputs | -88 mV | -100 mV |
| 1. 4-fin SLVT mirrors | -113 mV | -126 mV |
| 2. One 12-fin tail under both amplifiers, 4-fin inputs | -85 mV | -99 mV |
| 2. The same with 8-fin inputs and 8-fin SLVT mirrors | -14 mV | -34 mV |
| 3. One 12-fin tail, 12-fin inputs, 12-fin SLVT mirrors | +35 mV | +12 mV |
| 3. One 12-fin tail, 16-fin inputs, 24-fin LVT mirrors | +63 mV | +42 mV |

- With one tail under both amplifiers, the other amplifier's diode side, whose gate is at the high input, carries the current, so the common node follows the high input. The mirror then sets the ceiling: the diode carries most of the tail current at the ends of the swing, and its drain must stay above the common node by the input device's vds. Wider or SLVT mirrors raise it.
- Attempt 3 puts the sense node's balanced level at the mirror's, 0.44 V instead of 0.29 V, so the first inverters must switch near 0.44 V. With 3-fin LVT inverters (trip 0.33 V) the twelve clocks came out 8-12 ps high; with 3-fin RVT and 9-fin SLVT (trip 0.45 V with the park footer) 4-7 ps low.
- One tail under both amplifiers joins the two sense nodes through the output-side inputs when both inputs sit at vdd, so the parks must rest both sense nodes at the same rail. Parked high, the rising first inverter needs a footer on en and a hold on middleb to leave out low; the falling one carries a dummy footer. That version drew 0.23 µA disabled.
