# pi: phase interpolator mixer

Each pi cell is a CML mixer. An I pair on ip/in and a Q pair on qp/qn share resistor loads, and sixteen unit tails set their weights. Unit k feeds the I pair when tk is high and the Q pair when it is low. si and sq swap the gates of their pair, and en parks every tail. The code lines are static CMOS levels, and their complements are made inside the cell. The code-to-lines mapping of doc/blocks.md (Interpolator codes) is `benches/blocks/pi/codes.sh CODE`, which prints `si sq t0 .. t15`.

## Design

- We steer each unit at its gate, not with a series switch. Every unit has an I tail and a Q tail of 3 fins, and a small inverter powered from ntail turns one of them on. An slvt switch in series would need 2-4 kΩ a fin at these currents, and at ss the tails have only about 0.14 V left.
- The sign is a crossbar of transmission gates in front of each pair's gates. This costs no headroom and keeps one pair on each input. A sign changes only where its pair carries no current, so a quadrant change makes no glitch.
- en passes nbias to the ntail net through an nmos and pulls ntail low when disabled.
- The loads are 1.3 kΩ·rfactor. That is above the 30 kΩ/N rule for 48 tail fins (625 Ω). The tails run below their knee, and the mid-code vector sum is smaller than either input, so the rule's resistor would leave the swing short.
- A 3 fF·cfactor capacitor between outp and outn slows the output edges so that they interpolate (see pi-interpolation-bunching).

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

`make block-pi` (CORNER=tt by default, ss or ff) writes one deck per code from `benches/blocks/pi/pi_code.sp` and runs them two at a time. A quadrature 4 GHz sine source of 0.32 V differential (vdd - 0.16 V common mode) drives the cell through 1 kΩ·rfactor, and the code lines come through 1 kΩ. The load is the real c2c, and nbias comes from rx_bias. The bench measures the rising zero crossing of outp - outn against that of ip - in, averaged over four settled cycles. It prints `phase_deg_N` for every code and then these figures:

- `nonmonotonic_steps` counts steps of zero or less, including the step from code 63 back to 0.
- `dnl_lsb` is the largest step error, in steps of 5.625°.
- `inl_deg` is taken against the ideal slope of 5.625° a code, offset by the mean error. `inl_fit_deg` is against the best-fit line.
- `swing_min_v` and `swing_max_v` are the smallest and largest peak of |outp - outn| over the codes.
- `supply_ua` is the cell's own supply current, averaged over the codes.

`make block-pi-test` checks codes.sh against the table for codes 0, 15, 16, 31, 32, 47, 48 and 63, and it checks the analysis on phase sets with known answers and on bad input.

## Results

| Figure | tt | ss | Target |
|---|---|---|---|
| nonmonotonic_steps | 0 | 0 | 0 |
| dnl_lsb | 1.04 | 0.57 | |
| inl_deg (ideal slope) | 8.5 over codes 0-49 | 6.2 | ≤ 15 at ss |
| inl_fit_deg (best fit) | not run | 6.8 | |
| swing_min_v | 0.304 | 0.285 | ≥ 0.30 at every corner |
| swing_max_v | 0.322 | 0.309 | |
| supply current | 476 µA (0.33 mW) | 368 µA (0.245 mW) | about 0.4 mW |
| nbias from rx_bias | 0.409 V | 0.410 V | |

All figures come from block-pi, transistors, with the real c2c and rx_bias. At tt codes 50-63 did not finish (see pi-operating-point; the sweep was also stopped from outside at about code 50), so the tt column covers codes 0-49 only, with the INL offset taken over those codes. It has no best-fit figure and no wrap step. At ss, codes 7 and 14 printed a recovered singular-matrix warning, which failed that run at the time (see pi-operating-point). The figures above are read from its 64 completed runs.

The ss swing misses the 0.30 V target at the mid codes (see pi-swing-at-ss).

## Not done

- ff has not been run.
- The half-rate mode has not been run. At 2 GHz the I and Q edges are 125 ps apart. The output filter was set for 4 GHz, so it filters less at 2 GHz and the codes bunch again, unless div2's half bit slows its edges in proportion. If it does not, the cell needs about twice the filter capacitance in that mode, switched by a mode line the cell does not have yet.
- The doubled wire load (wire=2) has not been run.
