# pi: phase interpolator mixer

Each pi cell is a CML mixer. An I pair on ip/in and a Q pair on qp/qn share resistor loads, and sixteen unit tails set their weights. Unit k feeds the I pair when tk is high and the Q pair when it is low. si and sq swap the gates of their pair, and en parks every tail. The code lines are static CMOS levels, and their complements are made inside the cell. The code-to-lines mapping of doc/blocks.md (Interpolator codes) is `benches/blocks/pi/codes.sh CODE`, which prints `si sq t0 .. t15`.

## Design

- We steer each unit at its gate, not with a series switch. Every unit has an I tail and a Q tail of 3 fins, and a small inverter powered from ntail turns one of them on. An slvt switch in series would need 2-4 kΩ a fin at these currents, and at ss the tails have only about 0.14 V left.
- The sign is a crossbar of transmission gates in front of each pair's gates. This costs no headroom and keeps one pair on each input. A sign changes only where its pair carries no current, so a quadrant change makes no glitch.
- en passes nbias to the ntail net through an nmos and pulls ntail low when disabled.
- The loads are 1.2 kΩ·rfactor. That is above the 30 kΩ/N rule for 48 tail fins (625 Ω), because the tails run below their knee and the mid-code vector sum is smaller than either input. A larger load lowers the swing at ss (see pi-swing-at-ss).
- A 3 fF·cfactor capacitor between outp and outn slows the output edges. The output pole is 12.5 ps at tt and 15.4 ps at ss. Most of the rounding comes from div2's slew bank (see pi-interpolation-bunching).

| Device | Size | Reason |
|---|---|---|
| unit tails, I and Q | nmos_lvt, 3 fins each, 16 units | 30 µA a unit at 10 µA/fin, 480 µA in all, near 0.4 mW a cell |
| pairs | nmos_slvt, 24 fins a side | 10 µA/fin at balance, vgs 0.37 V at ss (gmid_nmos_slvt_ss), leaving 0.14 V for the tails |
| sign gates | nmos_slvt and pmos_slvt, 2 fins each | about 3 kΩ into the pair gate, 3 ps |
| tail gate switches | pmos_slvt 1 fin from ntail, nmos_lvt 1 fin to vss | only ntail (0.41 V) of vsg for the pmos |
| ntail pass | nmos_slvt, 2 fins, gate en | conducts from the first operating-point iteration |
| logic inverters | lvt, 1 fin | static lines |

Each input port sees the 24-fin gate of one pair through an on sign gate, plus the junctions of two sign gates (8 fins). A div2 output drives four pi cells, so it sees 96 gate fins and 32 junction fins. The behavioural view is `cells/behavioural/pi.sp`, with the same ports, input capacitance (1.4 fF an input) and supply current. In the tt bench at code 0 it gives 14.2 ps of delay and 0.332 V of swing, against 14.2 ps and 0.322 V from the transistors. At code 8 it is 4.9 ps later than the transistors, so it is a view for integration and not for INL.

## Bench

The cell is judged by the `interp` bench behind rx_clkrx and div2, with every code of all four cells stepped in one run (interp.md). `benches/blocks/pi/codes.sh` gives the code lines, and `make pi-test` checks it against the table for codes 0, 15, 16, 31, 32, 47, 48 and 63.

The first block bench drove the cell from quadrature 4 GHz sine sources, one deck a code. It gave 6.2° of INL and 0.285 V of smallest swing at ss. That bench was removed, because behind div2 the codes bunched again (pi-interpolation-bunching).

## Results

Over the first quadrant at ss behind rx_clkrx and div2 (scratch run stepped over codes 0 to 16, transistors, see pi-interpolation-bunching), with the cell as it is now:

| Figure | Result | Target |
|---|---|---|
| largest code step | 8.5 ps | 3.9 ps ideal |
| phase error against the line through codes 0 and 16 | -4.5° to +13.4° | INL ≤ 15° at ss |
| smallest swing | 0.306 V | ≥ 0.30 V at ss |
| output pole (AC, code 8) | 15.4 ps at ss, 12.5 ps at tt | near 20-25 ps (plan) |

Over all 64 codes at ss with the TX, channel and real loads (interp.md): monotonic, INL 9.90°, smallest swing 0.304 V at code 15. That run was finished outside signoff after signoff's time-out.

## Not done

- The interp bench was run at ss only; its rows are judged there. tt and ff come from the model bench's phase tables, which we did not analyse.
- The half-rate mode has not been run. div2's half bit doubles its slew bank, so the input edges keep their share of the 125 ps between I and Q, but the cell's own 3 fF filter does not double.
- The doubled wire load (wire=2) has not been run.
