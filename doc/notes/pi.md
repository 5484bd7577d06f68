# pi: phase interpolator mixer

Each pi cell is a CML mixer and a CML buffer. An I pair on ip/in and a Q pair on qp/qn, each gate rounded by a capacitance behind a resistor, share resistor loads, and sixteen unit tails set their weights. The buffer drives outp and outn. Unit k feeds the I pair when tk is high and the Q pair when it is low. si and sq swap the gates of their pair, half doubles the rounding for half rate, and en parks every tail. The code lines are static CMOS levels, and their complements are made inside the cell. The code-to-lines mapping of doc/blocks.md (Interpolator codes) is `benches/blocks/pi/codes.sh CODE`, which prints `si sq t0 .. t15`.

## Design

- We steer each unit at its gate, not with a series switch. Every unit has an I tail and a Q tail of 3 fins, and a small inverter powered from ntail turns one of them on. A switch in series would sit in the current path, and at ss the tails' drains are at 0.23 V.
- The sign is a crossbar of transmission gates in front of each pair's gates. This costs no headroom and keeps one pair on each input. A sign changes only where its pair carries no current, so a quadrant change makes no glitch.
- Each pair gate is an RC: the sign gate, 5 kΩ·rfactor and a 96-fin LVT gate to vss, with the pair's own gate. It rounds div2's edges so that each pair steers through most of the 62.5 ps between I and Q; saturated pairs made the codes bunch in mid quadrant (pi-linearity.md). The rounding comes from capacitance, not resistance, because the noise on a gate is kT/C (pi-rounding.md). The 20 kΩ series and 40 kΩ shunt before it carried 73% of the cell's noise power.
- half switches a 7 fF·cfactor capacitor onto each pair gate through a transmission gate, so the rounding follows div2's half bit, which doubles div2's slew bank at half rate.
- The pairs have 48 fins, so they run in weak inversion and a pair's gain follows its share of the tail current.
- The mixer loads are 1.2 kΩ·rfactor with a 3 fF·cfactor filter between them. The mixer swings only 0.15-0.25 V, because its pairs never switch fully.
- A CML buffer gives the output swing: a 32-fin LVT tail on ntail, 48-fin SLVT pairs and 1.4 kΩ·rfactor loads. The earlier attempts at a slower output pole lost the swing at ss, where the mixer has no headroom; the buffer's swing does not depend on the mixer's.
- en passes nbias to the ntail net through an nmos and pulls ntail low when disabled.

| Device | Size | Reason |
|---|---|---|
| unit tails, I and Q | nmos_lvt, 3 fins each, 16 units | 31 µA a unit at tt, 0.50 mA in all; 0.55 mW a cell at tt with the buffer |
| gate rounding | 5 kΩ·rfactor series, a 96-fin nmos_lvt gate to vss, each pair gate | about 5 fF at ss, 0.13 V of gate swing; a gate, so the RC does not follow cfactor into bunching at ff |
| half bank | 7 fF·cfactor on each pair gate behind a 4-fin slvt transmission gate, plate held at vss by a 1-fin nmos | nearly doubles the rounding at half rate; a floating plate drifted the duty (pi-rounding) |
| pairs | nmos_slvt, 48 fins a side | 5 µA/fin balanced, weak inversion so the gain follows the code |
| mixer loads | 1.2 kΩ·rfactor, 3 fF·cfactor across | as before; a larger load lost swing at ss (pi-swing-at-ss) |
| buffer tail | nmos_lvt, 32 fins | 0.30 mA at tt, the size of div2's output buffer |
| buffer pairs | nmos_slvt, 48 fins a side | at the mixer's common mode, and the tail keeps its headroom at ss |
| buffer loads | 1.4 kΩ·rfactor | 0.338 V least swing at ss (0.315 V with the resistive gate filter, where 1.1 kΩ gave 0.260 V) |
| sign gates | nmos_slvt and pmos_slvt, 4 fins each | 1.4-1.8 kΩ at tt, 2.1-2.7 kΩ at ss, in series with the 5 kΩ |
| tail gate switches | pmos_slvt 1 fin from ntail, nmos_lvt 1 fin to vss | only ntail (0.41 V at tt) of vsg for the pmos |
| ntail pass | nmos_slvt, 2 fins, gate en | conducts from the first operating-point iteration |
| logic inverters | lvt, 1 fin | static lines |

Each input port sees one gate's RC (5 kΩ and about 10 fF at ss with the pair's gate) through an on sign gate, plus the junctions of two sign gates (16 fins). A div2 output drives four pi cells, and their RCs take its swing from 0.283 to 0.234 V at ss (peak of i - ib in a scratch transient at code 0, pi-rounding.md). The behavioural view is `cells/behavioural/pi.sp`; it has the half port as a load but still models the cell before the gate filters and buffer.

## Bench

The cell is judged by the `interp` bench behind rx_clkrx and div2, with every code of all four cells stepped in one run (interp.md). `benches/blocks/pi/codes.sh` gives the code lines, and `make pi-test` checks it against the table for codes 0, 15, 16, 31, 32, 47, 48 and 63.

The first block bench drove the cell from quadrature 4 GHz sine sources, one deck a code. It gave 6.2° of INL and 0.285 V of smallest swing at ss. That bench was removed, because behind div2 the codes bunched again (pi-interpolation-bunching).

## Results

Over all 64 codes at ss behind the TX, channel, rx_clkrx and div2 with the real loads, in both modes (`signoff sim -j 1 signoff/acaphi.toml interp --corner ss --out build/s18`, transistors, schematic netlists; pi-rounding.md):

| Figure | Full rate | Half rate | Target |
|---|---|---|---|
| non-monotonic steps | 0 | 0 | 0 at ss |
| INL | 5.31° of 4 GHz | 4.54° of 2 GHz | ≤ 15° at ss, goal 6° |
| d0 code steps, the 63-to-0 join left out | 2.68 to 5.58 ps | 6.04 to 9.80 ps | 3.906 and 7.8125 ps ideal |
| smallest swing | 0.3379 V | 0.3442 V | ≥ 0.30 V at ss |
| c2c duty error behind pi, behind div2 | 2.461, 0.214 ps | 1.510, 0.534 ps | 1 ps (plan) |
| bench CPU, both modes side by side | 982 CPU-s | | |

In the same run at ss with the passives at 0.8 (997 CPU-s) the full rate gave 0.3258 V of least swing (0.2977 V with the gate-filtered cell), 7.25° of INL, no non-monotonic step and 3.08 ps of c2c duty error behind pi; the half rate 6.96° of 2 GHz, no non-monotonic step, 0.3420 V and 4.78 ps. In the scratch phase tables (pi-rounding.md) the cell gives 7.12° at ff, where the same rounding from passives gave 15.6°.

The gate-filtered cell before gave, in the interp bench at ss on the sources this work started from, 6.85° of INL, 0.3155 V and 1.63 ps of c2c duty error behind pi (`signoff sim signoff/acaphi.toml interp --corner ss --out build/base_ss`); at tt and ff it gave 4.71° and 7.34° (pi-linearity.md).

## Not done

- The interp bench rows are judged at ss. ff was run in a scratch phase table only, tt not at all with this cell.
- The half-rate mode runs in the interp bench at ss (interp.md, pi-rounding.md); the lane and the model do not run it yet.
- pi's jitter is 0.61 ps by our estimate at ss, 27% below the old cell's but above the 0.35 ps we aimed at (pi-rounding.md).
- The doubled wire load (wire=2) has not been run.
- The behavioural view still models the cell before the gate filters and buffer.
