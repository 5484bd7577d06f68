# c2c: tail out of saturation at ss

At ss c2c's tails ran 60-106 mV below vdssat, the least over the cycle. We measured vds - vdssat of each tail (v(common) less the device's vdssat, BSIM-CMG's own figure through @device[vdssat]) in a scratch deck: the bench clock into rx_clkrx and div2, the four pi cells a quadrant apart at fixed codes, the six c2c cells, the slicers and rx_deser's clock inputs as loads, 2.5 ns, transistors. Behind div2 the least was -70 mV, behind pi -104 mV, with rx_bias's nbias at 0.395 V (tails 34-38 µA against 51 µA of unit current). At the unit current, which the new replica of rx_bias aims at (nbias about 0.414 V for a fin in saturation at ss), the figure is lower still.

Cause: the tail is in saturation at the crossing (+4 to +19 mV at 0.395 V) and leaves it at the ends of the swing. A mirror-loaded pair cannot pass more current on its output side than the mirror gives it: when dn is high, sense falls onto the common node, the output device goes into triode, and half the tail current must still pass the diode-side device whose gate is at the low input level. The common node follows the low input (0.30 V behind pi) less a vgs, about 0.06 V. More input fins lower that vgs by only about 30 mV a doubling at 105 C.

## Attempts

Static sweeps of one cell over its input swing (±0.17 V about 0.479 V, as behind pi, and ±0.14 V about 0.506 V, as behind div2), least vds - vdssat of the tail, transistors at ss. For the cell the transient deck's -104 mV at 0.395 V matches the static sweep's -100 mV there.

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
- Attempt 3 puts the sense node's balanced level at the mirror's, 0.44 V instead of 0.29 V, so the first inverters must switch near 0.44 V (table below).
- One tail under both amplifiers joins the two sense nodes through the output-side inputs when both inputs sit at vdd, so the parks must rest both sense nodes at the same rail. Parked high, the rising first inverter needs a footer on en and a hold on middleb to leave out low; the falling one carries a dummy footer. That version drew 0.23 µA disabled.

Attempt 3 with 12-fin inputs and 12-fin SLVT mirrors in the scratch deck above (2.5 ns, transistors, nbias from today's rx_bias at 0.395 V): high time less half the period, at 1.2-2.5 ns.

| First inverters (NMOS, PMOS), trip at ss | Behind pi (d, e) | Behind div2 (f) | Least tail vds - vdssat |
|---|---|---|---|
| The cell (two 6-fin tails, 4-fin inputs), 3 LVT, 3 LVT, 0.33 V | -1.11 to +0.45 ps | +0.80 to +0.94 ps | -104 mV |
| 3 LVT, 3 LVT, 0.33 V | +8.0 to +9.6 ps | +11.9 to +12.3 ps | +57 mV |
| 3 RVT with footer, 9 SLVT, 0.45 V | -7.1 to -5.4 ps | -4.1 to -3.8 ps | +57 mV |
| 3 LVT with footer, 6 SLVT, 0.40 V | -2.35 to -0.73 ps | +1.15 to +1.54 ps | +57 mV |

- The tail stays in saturation over the whole cycle behind pi and behind div2 (+57 to +72 mV at 0.395 V); its current is 87-88 µA for the 12 units, against 68-76 µA for two tails of 6 before.
- The duty now depends on the input: the high time behind div2 lies 1.6-2.8 ps above that behind pi (3.9 ps above d0 at code 0), against about 0.5 ps in the cell. The inputs load div2 and pi with three times the gate (24 fins a port against 8), and the amplifier's sense node no longer swings to the common node. The plan's 1 ps behind both is not met by any version, so the cell keeps its two 6-fin tails.

## State

- Not met: c2c's tail leaves saturation at the ends of the swing at ss (-104 mV behind pi at 0.395 V, about -127 mV at the unit current by the static sweep). Three recorded attempts; the best is attempt 3 (+35 mV static at 0.414 V, +57 mV in the transient at 0.395 V), which misses the duty.
- A new rx_bias moves the cell's duty too. With every tail in the scratch deck at a forced nbias of 0.414 V (the unit current for a fin in saturation at ss) the clocks behind pi moved by -0.3 to -0.5 ps (d0 -1.62 ps at code 0) and behind div2 by -0.55 ps, and the least tail vds - vdssat was -106 mV behind div2 and -133 mV behind pi. The tail current hardly moved (34-39 µA): it is in triode over most of the cycle.
- Next: with attempt 3, a buffer ratio that centres the duty, then its spread over the interpolator codes in the interp bench; or a CML pre-stage with resistive loads, whose common node follows the higher input, ahead of the mirror amplifiers.
- The duty behind pi is over the plan's 1 ps already on the cell: the interp bench at ss gave c2c_duty_error_pi_ps = 1.627 ps on 8784aac (CI clean clone) and 1.595 ps with the mirror switch (`signoff sim signoff/acaphi.toml interp --corner ss --out build/s18`, transistors, 550 CPU-s). The worst is d0 at codes 0-1 (-1.40 and -1.60 ps); over the 64 codes d0 runs from -1.60 to +0.93 ps. In the scratch deck at code 0 the pi output's own duty is -0.11 ps and c2c's d0 -1.11 ps, while d180 of the same cell reads +0.27 ps. d0 is rx_deser's dclk and carries its 3-fin clock buffer and three write gates, against a 2-fin buffer on d180: with those loads left out of the same deck d0 reads +0.20 ps and d180 +0.43 ps. The load, not the cell, takes d0 over 1 ps; a matching load on dclkb inside rx_deser would even it. No row reads the figure.
