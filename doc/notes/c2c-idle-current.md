# c2c: 30 µA a cell when disabled

With en low, c2c drew 30.0 µA at ss with its inputs at vdd, and 20.8 µA with them at the 0.48 V common mode (operating point of one cell, transistors). The idle bench read 30.1 µA for the largest of the six RX cells, about 180 µA for the six against rx_bias's 71.5 µA.

Cause: the gated stages ahead (div2's buffers, the pi buffers) pull both c2c inputs to vdd, so both input devices of each amplifier turn on. In the rising amplifier the park device holds sense at vss, and the inputs join sense to the mirror diode through the common node: vdd, diode, diode-side input, output-side input, park. About 24 µA took that path. The park device could not hold sense low against it (0.28 V), so the first inverter also conducted about 6 µA. The tail is off in idle; the path does not use it.

## Attempts

| Attempt | Disabled current, inputs at vdd | Inputs low | Inputs at 0.48 V |
|---|---|---|---|
| Cell before | 30.0 µA | 0.10 µA | 20.8 µA |
| 1. A 1-fin PMOS on en from vdd to the mirror node | 30.1 µA | 0.08 µA | 17.4 µA |
| 2. The diode opened by a switch on en, a PMOS on en holding the mirror gates at vdd (the cell) | 0.11 µA | 0.08 µA | 0.11 µA |

Operating points of one cell at ss with nbias at 0.395 V, transistors (scratch decks).

- Attempt 1 keeps the mirror devices off but feeds the same path itself: the mirror node is the diode-side input's drain, so a pull-up there still reaches the parked sense node.
- Attempt 2 splits the mirror's gate from the diode's drain. Disabled, the 4-fin slvt switch is open and the 1-fin hold pulls the two mirror gates to vdd, so neither PMOS conducts and no device from vdd reaches the inputs. Sense then sits at vss and the first inverter has no crowbar. The switch carries no DC current when enabled; it sits in the mirror's gate loop only.

## Result

- Idle bench at ss (`signoff sim signoff/acaphi.toml idle --corner ss --out build/s18`, transistors): idle_c2c_current_ua = 0.144 µA, the largest of the six cells, against the 1 µA row.
- Enabled, the switch moved the duty of the twelve RX clocks by at most 0.17 ps (scratch deck at ss: the bench clock into rx_clkrx and div2, the four pi cells a quadrant apart at fixed codes, six c2c, the slicers and rx_deser's clock inputs as loads, transistors).
- The interp bench at ss (`signoff sim signoff/acaphi.toml interp --corner ss --out build/s18`, transistors), against the clean-clone CI of 8784aac, whose cells and clock-path benches are the same but for c2c: c2c_duty_error_pi_ps 1.595 ps (1.627 before), c2c_duty_error_div2_ps 0.561 ps (0.540), inl_deg 6.813 deg (6.849), nonmonotonic_steps 0 (0), pi_swing_v 0.3155 V (0.3155). The duty behind pi is over the plan's 1 ps on both; see c2c-tail-headroom.md.
- The div2 bench at ss and at ss with the passives at 0.8 gave the same figures as before: start edge 2 at every one of the 8 releases, no misses, force 34.80 and 32.54 ps after the rise.
