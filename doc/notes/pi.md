# pi: phase interpolator mixer

Each pi cell is a CML mixer and a CML buffer. An I pair on ip/in and a Q pair on qp/qn, each behind a gate filter, share resistor loads, and sixteen unit tails set their weights. The buffer drives outp and outn. Unit k feeds the I pair when tk is high and the Q pair when it is low. si and sq swap the gates of their pair, and en parks every tail. The code lines are static CMOS levels, and their complements are made inside the cell. The code-to-lines mapping of doc/blocks.md (Interpolator codes) is `benches/blocks/pi/codes.sh CODE`, which prints `si sq t0 .. t15`.

## Design

- We steer each unit at its gate, not with a series switch. Every unit has an I tail and a Q tail of 3 fins, and a small inverter powered from ntail turns one of them on. An slvt switch in series would need 2-4 kΩ a fin at these currents, and at ss the tails have only about 0.14 V left.
- The sign is a crossbar of transmission gates in front of each pair's gates. This costs no headroom and keeps one pair on each input. A sign changes only where its pair carries no current, so a quadrant change makes no glitch.
- Each pair gate sits behind 20 kΩ·rfactor and a 40 kΩ·rfactor shunt between the two gates. This halves div2's swing and rounds it with the gate, so each pair steers through most of the 62.5 ps between I and Q (pi-linearity.md). Saturated pairs made the codes bunch in mid quadrant.
- The pairs have 48 fins, so they run in weak inversion and a pair's gain follows its share of the tail current.
- The mixer loads are 1.2 kΩ·rfactor with a 3 fF·cfactor filter between them. The mixer swings only 0.15-0.25 V, because its pairs never switch fully.
- A CML buffer gives the output swing: a 32-fin LVT tail on ntail, 48-fin SLVT pairs and 1.4 kΩ·rfactor loads. The earlier attempts at a slower output pole lost the swing at ss, where the mixer has no headroom; the buffer's swing does not depend on the mixer's.
- en passes nbias to the ntail net through an nmos and pulls ntail low when disabled.

| Device | Size | Reason |
|---|---|---|
| unit tails, I and Q | nmos_lvt, 3 fins each, 16 units | 30 µA a unit at 10 µA/fin, 480 µA in all |
| gate filters | 20 kΩ·rfactor series each side, 40 kΩ·rfactor shunt | half the swing, rounded by the gate near 4 GHz; ratios track the corners |
| pairs | nmos_slvt, 48 fins a side | 5 µA/fin balanced, weak inversion so the gain follows the code |
| mixer loads | 1.2 kΩ·rfactor, 3 fF·cfactor across | as before; a larger load lost swing at ss (pi-swing-at-ss) |
| buffer tail | nmos_lvt, 32 fins | 340 µA at tt, the size of div2's output buffer |
| buffer pairs | nmos_slvt, 48 fins a side | at the mixer's common mode, and the tail keeps its headroom at ss |
| buffer loads | 1.4 kΩ·rfactor | 0.315 V least swing at ss, where 1.1 kΩ gave 0.260 V |
| sign gates | nmos_slvt and pmos_slvt, 2 fins each | about 3 kΩ into the gate filter |
| tail gate switches | pmos_slvt 1 fin from ntail, nmos_lvt 1 fin to vss | only ntail (0.41 V) of vsg for the pmos |
| ntail pass | nmos_slvt, 2 fins, gate en | conducts from the first operating-point iteration |
| logic inverters | lvt, 1 fin | static lines |

Each input port sees one gate filter (86 kΩ differential with the crossbar, the pair gate behind 20 kΩ) through an on sign gate, plus the junctions of two sign gates (8 fins). A div2 output drives four pi cells. The behavioural view is `cells/behavioural/pi.sp`; it still models the cell before the gate filters and buffer, and was not updated.

## Bench

The cell is judged by the `interp` bench behind rx_clkrx and div2, with every code of all four cells stepped in one run (interp.md). `benches/blocks/pi/codes.sh` gives the code lines, and `make pi-test` checks it against the table for codes 0, 15, 16, 31, 32, 47, 48 and 63.

The first block bench drove the cell from quadrature 4 GHz sine sources, one deck a code. It gave 6.2° of INL and 0.285 V of smallest swing at ss. That bench was removed, because behind div2 the codes bunched again (pi-interpolation-bunching).

## Results

Over all 64 codes at ss behind the TX, channel, rx_clkrx and div2 with the real loads (`signoff sim signoff/acaphi.toml interp --corner ss`, transistors, schematic netlists; pi-linearity.md):

| Figure | Result | Target |
|---|---|---|
| non-monotonic steps | 0 | 0 at ss |
| INL | 5.23° | ≤ 15° at ss, goal 6° |
| d0 code steps | 2.73 to 5.87 ps | ≤ 7.8 ps, 3.9 ps ideal |
| smallest swing | 0.3155 V, code 13 | ≥ 0.30 V at ss |
| c2c duty error behind pi | 0.831 ps | 1 ps (plan) |

The same bench at tt and ff gives INL 4.71° and 7.34°, d0 steps of 2.80 to 6.01 ps and 2.43 to 8.60 ps, and 0.938 and 0.977 ps of c2c duty error behind pi. ff misses the 7.8 ps step target. In the scratch deck (bench clock into rx_clkrx, transistors) the cell before had largest steps of 16.68, 8.88 and 28.87 ps at tt, ss and ff (pi-linearity.md).

The cell before the gate filters and buffer gave INL 9.94° and 0.3094 V in the same bench (CI run of e572401), with an output pole of 12.5 ps at tt and 15.4 ps at ss (AC, code 8). We did not measure the new mixer's pole.

## Not done

- The interp bench rows are judged at ss; tt and ff were run outside its rows (pi-linearity.md).
- The half-rate mode has not been run. div2's half bit doubles its slew bank, but the gate filters do not change.
- The doubled wire load (wire=2) has not been run.
- The behavioural view still models the cell before the gate filters and buffer.
